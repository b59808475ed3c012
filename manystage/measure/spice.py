# SPICE netlist reading

import re
from dataclasses import dataclass
from pathlib import Path

from manystage import kit
from manystage.errors import InputError

MOS_MODELS = (kit.NMOS, kit.PMOS)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise InputError(f"continuation line with nothing before it: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckts(text):
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise InputError(f"nested .subckt {words[1]} inside {current.name}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subckt(words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise InputError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise InputError(f".subckt {current.name} has no .ends")
    return found


def mos_devices(subckt):
    """Every kit MOS of a subcircuit, from X or M lines whose model is a kit MOS."""
    devices = []
    for line in subckt.lines:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0].lower() not in "xm":
            continue
        models = [word for word in words[1:] if word.lower() in MOS_MODELS]
        if not models:
            continue
        nets = words[1:words.index(models[0])]
        if len(nets) != 4:
            raise InputError(f"{subckt.name}: MOS {words[0]} has {len(nets)} nets, not 4: {line}")
        drain, gate, source, body = (net.lower() for net in nets)
        devices.append(Device(words[0], models[0].lower(), drain, gate, source, body))
    return devices


def read_devices(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise InputError(f"{path}: {err.strerror}") from None
    found = subckts(text)
    if cell not in found:
        raise InputError(f"{path}: no .subckt {cell}")
    devices = mos_devices(found[cell])
    if not devices:
        raise InputError(f"{path}: .subckt {cell} holds no {' or '.join(MOS_MODELS)}")
    return found[cell], devices


def instance_nets(deck_text, instance):
    """The nets and subcircuit name of one instance line of a deck."""
    for line in logical_lines(deck_text):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower() == instance.lower():
            return [word.lower() for word in words[1:-1]], words[-1].lower()
    raise InputError(f"no instance {instance} in the deck")


_NUMBER = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log_text):
    """Lines 'name = number' of an ngspice log."""
    found = {}
    for line in log_text.splitlines():
        match = _NUMBER.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found
