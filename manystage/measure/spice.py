# SPICE netlist reading

import re
from dataclasses import dataclass
from pathlib import Path

from manystage import kit
from manystage.errors import InputError

MOS_MODELS = (kit.NMOS, kit.PMOS)
GROUND = ("0", "gnd")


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


def _positional(line):
    return [word for word in line.split() if "=" not in word]


def _mos_model(words):
    models = [word for word in words[1:] if word.lower() in MOS_MODELS]
    return models[0] if models else None


def _mos(name, nets, model, where, line):
    if len(nets) != 4:
        raise InputError(f"{where}: MOS {name} has {len(nets)} nets, not 4: {line}")
    drain, gate, source, body = nets
    return Device(name, model.lower(), drain, gate, source, body)


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    nodes: set


def flatten(found, cell):
    """Every kit MOS and node below a cell, named as ngspice names them inside its instance."""
    if cell not in found:
        raise InputError(f"no .subckt {cell}")
    devices = []
    nodes = set(found[cell].ports)

    def walk(name, mapping, prefix, stack):
        subckt = found[name]

        def node(net):
            net = net.lower()
            if net in GROUND:
                return net
            return mapping.get(net, prefix + net)

        for line in subckt.lines:
            words = _positional(line)
            if not words or words[0].startswith("."):
                continue
            kind = words[0][0].lower()
            model = _mos_model(words) if kind in "xm" else None
            if model is not None:
                nets = [node(net) for net in words[1:words.index(model)]]
                devices.append(_mos(prefix + words[0], nets, model, name, line))
                nodes.update(nets)
            elif kind == "x" and len(words) > 2 and words[-1].lower() in found:
                child = found[words[-1].lower()]
                if child.name in stack:
                    raise InputError(f"{name}: {words[0]} instantiates {child.name} inside itself")
                nets = [node(net) for net in words[1:-1]]
                if len(nets) != len(child.ports):
                    raise InputError(f"{name}: {words[0]} has {len(nets)} nets"
                                     f" for the {len(child.ports)} ports of {child.name}")
                nodes.update(nets)
                inside = f"{prefix}{words[0].lower()}."
                walk(child.name, dict(zip(child.ports, nets)), inside, stack + (child.name,))
            elif kind == "x":
                nodes.update(node(net) for net in words[1:-1])
            else:
                nodes.update(node(net) for net in words[1:3])

    walk(cell, {port: port for port in found[cell].ports}, "", (cell,))
    return Cell(cell, list(found[cell].ports), devices, nodes - set(GROUND))


def read_subckts(path, cell):
    """Every subcircuit of a netlist file that holds the named cell."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise InputError(f"{path}: {err.strerror}") from None
    found = subckts(text)
    if cell not in found:
        raise InputError(f"{path}: no .subckt {cell}")
    return found


def read_cell(path, cell, need_mos=True):
    flat = flatten(read_subckts(path, cell), cell)
    if need_mos and not flat.devices:
        raise InputError(f"{path}: .subckt {cell} holds no {' or '.join(MOS_MODELS)}")
    return flat


def instance_nets(deck_text, instance, where="the deck"):
    """The nets and subcircuit name of one instance line of a deck."""
    for line in logical_lines(deck_text):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower() == instance.lower():
            return [word.lower() for word in words[1:-1]], words[-1].lower()
    raise InputError(f"no instance {instance} in {where}")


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
