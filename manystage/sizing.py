# Sizing file

from pathlib import Path

from manystage import kit, topology
from manystage.errors import InputError
from manystage.files import read_json

GROUPS = ("tub", "3v3")
DEVICE_FIELDS = ("w_um", "l_um", "ng", "group")
DEFAULT_PATH = Path("sizing/pump2.json")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{where}: not a number: {value!r}")
    if value <= 0:
        raise InputError(f"{where}: must be positive, got {value}")
    return value


def load(path=DEFAULT_PATH):
    data = read_json(path)
    check(data, path)
    return data


def check(data, path):
    unit = data.get("unit_cap")
    if not isinstance(unit, dict):
        raise InputError(f"{path}: no unit_cap")
    for field in ("w_um", "l_um"):
        _number(unit.get(field), f"{path}: unit_cap.{field}")

    cells = data.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise InputError(f"{path}: no cells")
    for name, sized in cells.items():
        try:
            cell = topology.cell(name)
        except KeyError:
            raise InputError(f"{path}: unknown cell {name}") from None
        _check_cell(cell, sized, f"{path}: {name}")
        for instance in cell.instances:
            if instance.cell not in cells:
                raise InputError(f"{path}: {name}.{instance.name} is an instance of {instance.cell}, which the sizing does not hold")


def _check_cell(cell, sized, where):
    devices = sized.get("devices", {})
    for mos in cell.devices:
        if mos.name not in devices:
            raise InputError(f"{where}: device {mos.name} missing")
        entry = devices[mos.name]
        for field in DEVICE_FIELDS:
            if field not in entry:
                raise InputError(f"{where}.{mos.name}: field {field} missing")
        _number(entry["w_um"], f"{where}.{mos.name}.w_um")
        length = _number(entry["l_um"], f"{where}.{mos.name}.l_um")
        fingers = entry["ng"]
        if not isinstance(fingers, int) or fingers < 1:
            raise InputError(f"{where}.{mos.name}.ng: not a whole number of fingers: {fingers!r}")
        if entry["group"] not in GROUPS:
            raise InputError(f"{where}.{mos.name}.group: {entry['group']!r} is not one of {', '.join(GROUPS)}")
        floor = kit.LENGTH_FLOOR_UM[mos.model]
        if length < floor - 1e-9:
            raise InputError(f"{where}.{mos.name}: l_um {length} is below the rated {floor} um of {mos.model}")
    extra = set(devices) - {mos.name for mos in cell.devices}
    if extra:
        raise InputError(f"{where}: unknown device {sorted(extra)[0]}")

    banks = sized.get("banks", {})
    for bank in cell.banks:
        if bank.name not in banks:
            raise InputError(f"{where}: bank {bank.name} missing")
        units = banks[bank.name].get("units")
        if not isinstance(units, int) or units < 1:
            raise InputError(f"{where}.{bank.name}.units: not a whole number of units: {units!r}")
