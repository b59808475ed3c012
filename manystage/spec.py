# Limits of the specification and the project rows

import tomllib
from dataclasses import dataclass
from pathlib import Path

from manystage.errors import InputError

CONFIGS = Path("signoff")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool


def configuration(path, seen=()):
    """The benches, corners and rows of a configuration together with its includes."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(f"{path}: cannot read the configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not TOML ({error})") from None

    merged = {"bench": [], "corner": [], "spec": [], "cell": []}
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise InputError(f"{path}: include must be a file name or a list of them")
    for name in includes:
        included = Path(name)
        if not included.is_file():
            raise InputError(f"{path}: the included file {name} does not exist")
        if included.resolve() in seen:
            raise InputError(f"{path}: {name} includes itself")
        for key, entries in configuration(included, (*seen, Path(path).resolve())).items():
            merged[key] += entries

    for key in merged:
        entries = data.get(key, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) and "name" in entry for entry in entries):
            raise InputError(f"{path}: every [[{key}]] needs a name")
        merged[key] += entries
    library = data.get("library", {})
    cells = library.get("cells", []) if isinstance(library, dict) else None
    if not isinstance(cells, list) or not all(isinstance(name, str) for name in cells):
        raise InputError(f"{path}: [library] cells must be a list of cell names")
    merged["cell"] += [{"name": name} for name in cells]
    return merged


def load(cell, folder=CONFIGS):
    """Every row of a cell's configuration, its included limits file first, by name."""
    path = Path(folder) / f"{cell}.toml"
    if not path.is_file():
        path = Path(folder) / f"{cell}.limits.toml"
    rows = {}
    for entry in configuration(path)["spec"]:
        if "figure" not in entry:
            raise InputError(f"{path}: spec row {entry['name']} has no figure")
        rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                                  entry.get("unit", ""), bool(entry.get("stretch", False)))
    return rows


def row(cell, name, folder=CONFIGS):
    rows = load(cell, folder)
    if name not in rows:
        raise InputError(f"{cell}: no spec row {name}")
    return rows[name]


def bound(cell, name, side, folder=CONFIGS):
    """The min or max of one row; a row without that side is an error."""
    found = row(cell, name, folder)
    value = found.low if side == "min" else found.high
    if value is None:
        raise InputError(f"{cell}: spec row {name} has no {side}")
    return float(value)
