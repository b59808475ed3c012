# Post-run measurements

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from manystage.errors import InputError
from manystage.measure import nets, phases, raw, select, spice, terminals, vh_step

# ngspice's set and save refuse more than about 1000 words, and a refused save leaves every
# node saved, so a longer list fails here instead
SAVE_LIMIT = 900

TAGS = ("high", "low")


@dataclass(frozen=True)
class Window:
    start: float
    stop: float
    tag: str | None
    place: str


def windows_from_log(text, where="the run log"):
    """Every 'window START STOP' line of a log, each with an optional high or low tag."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "window":
            continue
        place = f"{where} line {number}"
        try:
            start, stop = (float(word) for word in words[1:3])
        except ValueError:
            start = stop = math.nan
        if len(words) not in (3, 4) or not (math.isfinite(start) and math.isfinite(stop)):
            raise InputError(f"{place}: '{line.strip()}' is not 'window START STOP' with an optional high or low")
        tag = words[3] if len(words) == 4 else None
        if tag is not None and tag not in TAGS:
            raise InputError(f"{place}: window tag {tag} is neither high nor low")
        if start >= stop:
            raise InputError(f"{place}: window {start:g} to {stop:g} s is empty")
        found.append(Window(start, stop, tag, place))
    if not found:
        raise InputError(f"{where} names no 'window START STOP' line")
    return found


def samples(time, window, raw_path):
    inside = (time >= window.start) & (time <= window.stop)
    if not inside.any():
        raise InputError(f"{window.place}: window {window.start:g} to {window.stop:g} s holds no sample of {raw_path}")
    return inside


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise InputError(f"{path}: {err.strerror}") from None


@dataclass
class Run:
    netlist: Path
    cell: spice.Cell
    deck: Path
    deck_text: str
    log: Path
    windows: list
    raw: Path
    traces: dict


def open_run(arguments, need_mos=True, windowed=True):
    """The cell, deck, windows and traces of one finished run."""
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise InputError("no run folder (give --dir or set SIGNOFF_DIR)")
    netlist = Path(arguments.netlist or os.environ.get("SIGNOFF_NETLIST") or folder / "cells.spice")
    cell = spice.read_cell(netlist, arguments.cell, need_mos=need_mos)
    deck = folder / arguments.deck
    deck_text = _read(deck)
    log = folder / arguments.log
    windows = windows_from_log(_read(log), log) if windowed else []
    raw_path = folder / arguments.raw
    traces = raw.read(raw_path)
    for window in windows:
        samples(traces["time"], window, raw_path)
    return Run(netlist, cell, deck, deck_text, log, windows, raw_path, traces)


def dut_nets(run, dut):
    port_nets, model = spice.instance_nets(run.deck_text, dut, run.deck)
    if model != run.cell.name:
        raise InputError(f"{run.deck}: {dut} is a {model}, not a {run.cell.name}")
    if len(port_nets) != len(run.cell.ports):
        raise InputError(f"{run.deck}: {dut} has {len(port_nets)} nets for {len(run.cell.ports)} ports")
    return port_nets


def worst_device(run, dut):
    port_nets = dut_nets(run, dut)
    waves = terminals.dut_waves(run.traces, port_nets, run.cell.ports, dut)
    spans = [(window.start, window.stop) for window in run.windows]
    try:
        return terminals.worst_terminal(run.cell.devices, waves, run.traces["time"], spans, nets.known_nets(run.cell))
    except InputError as err:
        raise InputError(f"{run.raw}, {dut}: {err}") from None


def report_worst(run, duts):
    """Print the worst MOS terminal voltage over every DUT and return it."""
    found = [(worst_device(run, dut), dut) for dut in duts]
    worst, dut = max(found, key=lambda pair: pair[0].volts)
    mos = next(mos for mos in run.cell.devices if mos.name == worst.device)
    print(f"worst device {worst.device} in {dut} |{worst.pair}| {worst.volts:.4f} V at {worst.time * 1e6:.4f} us"
          f" on nets {worst.nets[0]} and {worst.nets[1]} ({worst.own_volts:.4f} V at its own terminals,"
          f" {mos.model} d={mos.drain} g={mos.gate} s={mos.source} b={mos.body})"
          f" of {len(run.cell.devices)} MOS in each of {', '.join(duts)} over {len(run.windows)} windows")
    return worst.volts


def vterm(arguments):
    run = open_run(arguments)
    duts = arguments.dut or ["xdut"]
    volts = report_worst(run, duts)
    print(f"{arguments.figure} = {volts:.6g}")


def port_wave(run, port_nets, dut, port):
    if port not in run.cell.ports:
        raise InputError(f"{run.netlist}: .subckt {run.cell.name} has no port {port}")
    net = port_nets[run.cell.ports.index(port)]
    name = f"v({net})"
    if net in spice.GROUND:
        return name, np.zeros(len(run.traces["time"]))
    if name not in run.traces:
        raise InputError(f"{run.raw}: no {name}, the {port} net of {dut} in {run.deck}")
    return name, run.traces[name]


def check_window(run, window, waves):
    """The samples of one window, refused where a wave is not finite in it."""
    time = run.traces["time"]
    inside = samples(time, window, run.raw)
    for name, wave in waves:
        bad = ~np.isfinite(wave[inside])
        if bad.any():
            at = time[inside][np.argmax(bad)]
            raise InputError(f"{run.raw}: {name} is not finite at {at * 1e6:.4f} us, in the window of {window.place}")
    return inside


def rail_error(run, out, rail, tag):
    """The largest |out - rail| over every sample of the windows of one tag."""
    windows = [window for window in run.windows if window.tag == tag]
    time = run.traces["time"]

    best = None
    for window in windows:
        inside = check_window(run, window, (out, rail))
        gap = np.abs(out[1][inside] - rail[1][inside])
        index = int(np.argmax(gap))
        if best is None or gap[index] > best[0]:
            best = (float(gap[index]), float(time[inside][index]), window)

    volts, at, window = best
    print(f"largest |{out[0]} - {rail[0]}| {volts:.4g} V at {at * 1e6:.4f} us in the {tag} window"
          f" from {window.start * 1e6:g} to {window.stop * 1e6:g} us ({len(windows)} {tag} windows)")
    return volts


def rails(arguments):
    run = open_run(arguments)

    # check the windows
    for window in run.windows:
        if window.tag is None:
            raise InputError(f"{window.place}: a rails window must be tagged high or low")
    for tag in TAGS:
        if not any(window.tag == tag for window in run.windows):
            raise InputError(f"{run.log} names no 'window START STOP {tag}' line")

    # find the rails and out at the DUT
    port_nets = dut_nets(run, arguments.dut)
    out, high_rail, low_rail = (port_wave(run, port_nets, arguments.dut, port) for port in ("out", "vh", "vl"))

    high = rail_error(run, out, high_rail, "high")
    low = rail_error(run, out, low_rail, "low")
    volts = report_worst(run, [arguments.dut])
    print(f"err_high_v = {high:.6g}")
    print(f"err_low_v = {low:.6g}")
    print(f"err_max_v = {max(high, low):.6g}")
    print(f"vterm_max_v = {volts:.6g}")


def clock_waves(run, dut, ports):
    port_nets = dut_nets(run, dut)
    return {port: port_wave(run, port_nets, dut, port) for port in ports}


def phase_figures(arguments):
    run = open_run(arguments, need_mos=False)
    dut = arguments.dut
    waves = clock_waves(run, dut, ("clk", *phases.PHASES, "vdd"))

    # measure each window
    found = []
    for window in run.windows:
        try:
            figures, vdd, period, slowest = phases.window_figures(run.traces["time"], waves, window)
        except InputError as err:
            raise InputError(f"{run.raw}, {dut}: {err}") from None
        gaps = ", ".join(f"{figures[name].seconds * 1e9:.4f}" for name, _, _ in phases.GAPS)
        print(f"window {window.start * 1e6:g} to {window.stop * 1e6:g} us at vdd {vdd:.4g} V and clock period"
              f" {period * 1e9:.4f} ns: gaps 13, 31, 24, 42 {gaps} ns, slowest edge {slowest[1]}"
              f" {slowest[0] * 1e9:.4f} ns at {phases.us(slowest[2])}")
        found.append(figures)

    # take the least gaps, the mean duty and the worst underlap and edge
    least = {}
    for name, (open_port, open_kind), (close_port, close_kind) in phases.GAPS:
        gap = min((figures[name] for figures in found), key=lambda gap: gap.seconds)
        least[name] = gap.seconds * 1e9
        print(f"least {open_port} {open_kind} to {close_port} {close_kind} {least[name]:.4f} ns"
              f" from {phases.us(gap.at)}")
    for name in least:
        print(f"{name} = {least[name]:.6g}")
    print(f"gap_min_ns = {min(least.values()):.6g}")
    for name in ("duty1_pct", "duty2_pct"):
        print(f"{name} = {np.mean([figures[name] for figures in found]):.6g}")
    for name in ("underlap_ns", "edge_ns"):
        print(f"{name} = {max(figures[name] for figures in found):.6g}")


def runt_figures(arguments):
    run = open_run(arguments, need_mos=False, windowed=False)
    dut = arguments.dut
    waves = clock_waves(run, dut, ("clk", "en", *phases.PHASES, "vdd"))
    time = run.traces["time"]

    # judge only from --since, past a ramp of the supply that the deck runs first
    kept = time >= arguments.since
    if not kept.any():
        raise InputError(f"{run.raw}: the run ends before {phases.us(arguments.since)}")
    time = time[kept]
    waves = {port: (name, wave[kept]) for port, (name, wave) in waves.items()}
    try:
        found, medians, counts, vdd, (enable, first, count) = phases.runts(time, waves)
    except InputError as err:
        raise InputError(f"{run.raw}, {dut}: {err}") from None

    # report each phase, then the first runt
    for port in phases.PHASES:
        number = sum(1 for runt in found if runt[1] == port)
        print(f"{port}: {counts[port]} pulses at {vdd / 2:.4g} V, median {medians[port] * 1e9:.4f} ns,"
              f" runts {number}")
    if found:
        at, port, _, what = found[0]
        print(f"first runt on {port} at {phases.us(at)}, {what}")
    else:
        print(f"no runt in {sum(counts.values())} pulses of the four phases")
    print(f"en rises at {phases.us(enable)}, first ph1 rises at {phases.us(first)}, {count} clk rises apart")

    worst = min(runt[2] for runt in found) if found else medians["ph1"]
    print(f"runts = {len(found)}")
    print(f"runt_worst_ns = {worst * 1e9:.6g}")
    print(f"first_ph1 = {count}")


def _folder_raw(arguments):
    """The raw file, in the run folder of signoff's post (SIGNOFF_DIR) unless --dir names one."""
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR", "."))
    return folder / arguments.raw


def report(violations, figures):
    """Each violation, then each figure, as signoff reads them."""
    for at, text in violations:
        print(f"violation at {phases.us(at)}: {text}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def sequence_figures(arguments):
    traces = raw.read(_folder_raw(arguments))
    try:
        figures, violations, seen = select.sequence(traces, arguments.since)
    except InputError as err:
        raise InputError(f"{arguments.raw}: {err}") from None

    print(f"{len(seen)} changes of the code: " + ", ".join(f"{change.old} to {change.new}" for change in seen))
    report(violations, figures)


def power_on_figures(arguments):
    traces = raw.read(_folder_raw(arguments))
    forced = {}
    for item in arguments.force:
        node, _, level = item.partition("=")
        if level not in ("0", "1"):
            raise InputError(f"--force {item} is not NODE=0 or NODE=1")
        forced[node.lower()] = int(level)
    release = arguments.release
    if release is None:
        if "v(release)" not in traces:
            raise InputError(f"{arguments.raw}: no --release and no trace of release")
        _, at, rising = phases.crossings(traces["time"], traces["v(release)"] - traces["v(vdd)"] / 2, 0.0)
        if not (~rising).any():
            raise InputError(f"{arguments.raw}: release never falls")
        release = float(at[~rising][0])
    try:
        figures, violations = select.power_on(traces, release, forced)
    except InputError as err:
        raise InputError(f"{arguments.raw}: {err}") from None
    report(violations, figures)


def saves(arguments):
    output = Path(arguments.out)
    output.unlink(missing_ok=True)
    cell = spice.read_cell(arguments.netlist, arguments.cell, need_mos=False)

    # terminal nodes inside the instance (the deck saves the ports)
    inside = set()
    for mos in cell.devices:
        inside.update((mos.drain, mos.gate, mos.source, mos.body))
    inside -= set(cell.ports) | set(spice.GROUND)
    if len(inside) > SAVE_LIMIT:
        raise InputError(f"{arguments.cell} has {len(inside)} MOS terminal nodes, more than the"
                         f" {SAVE_LIMIT} that one ngspice save takes")

    # The script sets a variable for the deck to save, because ngspice restores the deck's own
    # save list after it sources a script.
    names = " ".join(f"{arguments.dut.lower()}.{node}" for node in sorted(inside))
    script = f"*ng_script\n.control\nset {arguments.variable} = ( {names} )\n.endc\n"
    partial = output.with_name(output.name + ".part")
    partial.write_text(script)
    partial.rename(output)
    print(f"saving {len(inside)} terminal nodes of {len(cell.devices)} MOS in {arguments.dut} ({output})")


def run_arguments(command):
    command.add_argument("--cell", required=True)
    command.add_argument("--raw", required=True)
    command.add_argument("--deck", default="run.sp")
    command.add_argument("--log", default="run.log")
    command.add_argument("--dir")
    command.add_argument("--netlist")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m manystage.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("vterm", help="largest MOS terminal voltage in the measured windows")
    run_arguments(command)
    command.add_argument("--dut", action="append", help="an instance of the cell (xdut unless given, repeatable)")
    command.add_argument("--figure", default="vterm_max_v")
    command.set_defaults(run=vterm)

    # measures of one instance
    for name, run, text in (
        ("rails", rails, "settled |out - vh| and |out - vl| of an spdt, and its vterm"),
        ("phases", phase_figures, "gaps, duty, underlap and edges of a clkgen's four phases"),
        ("runts", runt_figures, "runt pulses of a clkgen's phases, and clock edges from en to ph1"),
        ("vh_step", vh_step.figures, "|out - vh| of an spdt after a step of vh, and its vterm"),
    ):
        command = commands.add_parser(name, help=text)
        run_arguments(command)
        command.add_argument("--dut", default="xdut")
        command.set_defaults(run=run)
        if name == "runts":
            command.add_argument("--since", type=float, default=0.0, help="seconds before which nothing is judged")

    command = commands.add_parser("sequence", help="order and waits of select's outputs over every change of the code")
    command.add_argument("--raw", required=True)
    command.add_argument("--dir")
    command.add_argument("--since", type=float, default=0.0, help="seconds before which nothing is judged")
    command.set_defaults(run=sequence_figures)

    command = commands.add_parser("power_on", help="select's power-on reset: forced registers, rules and time to the code")
    command.add_argument("--raw", required=True)
    command.add_argument("--dir")
    command.add_argument("--release", type=float, help="seconds at which the forcing lets go (default: the fall of v(release))")
    command.add_argument("--force", action="append", default=[], help="NODE=0 or NODE=1, a node held through the ramp")
    command.set_defaults(run=power_on_figures)

    command = commands.add_parser("saves", help="an ngspice script that lists every MOS terminal node to save")
    command.add_argument("--cell", required=True)
    command.add_argument("--dut", default="xdut")
    command.add_argument("--netlist", default="cells.spice")
    command.add_argument("--out", default="mos_nodes.ngs")
    command.add_argument("--variable", default="mos_nodes")
    command.set_defaults(run=saves)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except InputError as err:
        print(f"manystage measure: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
