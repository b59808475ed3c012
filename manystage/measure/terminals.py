# Terminal voltages of every MOS

import re
from dataclasses import dataclass

import numpy as np

from manystage.errors import InputError

# |Vgs| |Vgd| |Vds| |Vgb| |Vdb| |Vsb|
PAIRS = (
    ("gate", "source"),
    ("gate", "drain"),
    ("drain", "source"),
    ("gate", "body"),
    ("drain", "body"),
    ("source", "body"),
)
GROUND = ("0", "gnd")


@dataclass(frozen=True)
class Worst:
    volts: float
    device: str
    pair: str
    time: float


def pair_name(first, second):
    return f"V{first[0]}{second[0]}"


def window_mask(time, windows):
    if not windows:
        raise InputError("no measurement window")
    mask = np.zeros(len(time), dtype=bool)
    for start, stop in windows:
        if stop <= start:
            raise InputError(f"window {start:g} to {stop:g} s is empty")
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise InputError(f"window {start:g} to {stop:g} s holds no time point")
        mask |= inside
    return mask


def net_wave(waves, net, length):
    if net in GROUND:
        return np.zeros(length)
    if net not in waves:
        raise InputError(f"net {net} is not in the waveforms")
    return waves[net]


def worst_terminal(devices, waves, time, windows):
    """The largest terminal voltage of any device inside the windows."""
    mask = window_mask(time, windows)
    best = None
    for device in devices:
        for first, second in PAIRS:
            a = net_wave(waves, getattr(device, first), len(time))[mask]
            b = net_wave(waves, getattr(device, second), len(time))[mask]
            span = np.abs(a - b)
            index = int(np.argmax(span))
            value = float(span[index])
            if not np.isfinite(value):
                raise InputError(f"{device.name}: {pair_name(first, second)} is not finite")
            if best is None or value > best.volts:
                best = Worst(value, device.name, pair_name(first, second), float(time[mask][index]))
    if best is None:
        raise InputError("no device to measure")
    return best


_VECTOR = re.compile(r"^v\((.*)\)$")


def dut_waves(traces, port_nets, ports, instance):
    """Node waves keyed by the DUT's own net names."""
    waves = {}
    by_node = {}
    for name, wave in traces.items():
        match = _VECTOR.match(name.lower())
        if match:
            by_node[match.group(1)] = wave
    for port, net in zip(ports, port_nets):
        if net in GROUND:
            waves[port] = None
        elif net in by_node:
            waves[port] = by_node[net]
    prefix = instance.lower() + "."
    for node, wave in by_node.items():
        if node.startswith(prefix):
            waves.setdefault(node[len(prefix):], wave)
    length = len(next(iter(by_node.values()))) if by_node else 0
    return {net: (np.zeros(length) if wave is None else wave) for net, wave in waves.items()}
