# Benches through signoff sim

import csv
import io
import math
import os
import re
import shlex
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from manystage import kit, spec, units
from manystage.errors import InputError
from manystage.files import write_atomic

CONFIGS = Path("signoff")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
# figures of a cell's layout (CELL.area_um2), which no bench makes
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")
RESULT_COLUMNS = ["cell", "bench", "corner", "parameters", "figure", "value", "unit", "rows", "netlist"]


@dataclass
class Cell:
    name: str
    config: Path
    figures: dict
    last_logs: dict
    benches: list = field(default_factory=list)


def run(arguments, configs=CONFIGS):
    kit.kit_dir(arguments.kit)
    benches = names(arguments.bench, "--bench")
    corners = names(arguments.corners, "--corners")
    at = conditions(arguments.at)
    jobs = whole(arguments.jobs, "-j")
    cells = plan(benches, corners, Path(configs))
    signoff = kit.tool("signoff")

    # clear the last table, so that a failed run leaves none behind
    out = Path(arguments.out)
    table = out / "results.csv"
    table.unlink(missing_ok=True)

    results, status = [], 0
    for cell in cells:
        values, code = simulate(signoff, cell, corners, at, jobs, not arguments.extracted, out)
        results += read_values(values, cell, corners)
        status = max(status, code)

    # order by the requested benches and corners, then by parameters as signoff wrote them
    order = {(bench, corner): n for n, (bench, corner) in enumerate((b, c) for b in benches for c in corners)}
    seen = {}
    for result in results:
        seen.setdefault(result["parameters"], len(seen))
    results.sort(key=lambda result: (order[result["bench"], result["corner"]], seen[result["parameters"]]))
    print(format_table(results))
    write_atomic(table, csv_text(results))
    print(f"sim: {len(results)} figures written to {table}")
    if status:
        print("sim: signoff sim exited with status 1, so a row missed its limit or a run failed (see its lines above)")
    return status


# Command line values

def names(text, option):
    words = [word.strip() for word in str(text).split(",")]
    if not all(words):
        raise InputError(f"{option}: empty name in {text!r}")
    return list(dict.fromkeys(words))


def conditions(at):
    """--at NAME=V1,V2 entries for signoff, one per name, with every value written as a plain number."""
    found = {}
    for text in at:
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=(.*)", text)
        if not match:
            raise InputError(f"--at {text!r}: not NAME=V1,V2")
        name, words = match[1], match[2].split(",")
        if name in found:
            raise InputError(f"--at {text!r}: {name} is given twice")
        # Pass numbers, not suffixes, because ngspice reads 20M as 20 milli where units reads mega.
        values = [units.parse(word, f"--at {text}") for word in words]
        found[name] = ",".join(f"{value:.12g}" for value in values)
    return [f"{name}={values}" for name, values in found.items()]


def whole(text, option):
    if not re.fullmatch(r"\s*\d+\s*", str(text)) or int(text) < 1:
        raise InputError(f"{option}: not a positive whole number: {text!r}")
    return int(text)


# Configurations

def plan(benches, corners, configs):
    """The cells to simulate, each with its configuration and the requested benches it holds."""
    files = sorted(path for path in configs.glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not files:
        raise InputError(f"{configs}: no sign-off configuration")

    # find the configuration of every bench (a library's benches name its cells, not the file),
    # and the rows that read a bench no configuration holds yet
    owners, strays, unbuilt = {}, {}, {}
    for path in files:
        merged = spec.configuration(path)
        benches_here = {entry["name"] for entry in merged["bench"]}
        for entry in merged["spec"]:
            source, _, figure = str(entry.get("figure", "")).partition(".")
            if source and source not in benches_here and figure not in LAYOUT_FIGURES:
                unbuilt.setdefault(source, []).append(f"{path.stem}:spec:{entry['name']}")
        held = {path.stem, *(entry["name"] for entry in merged["cell"])}
        for entry in merged["bench"]:
            named = entry.get("cell") or path.stem
            stray = [cell for cell in ([named] if isinstance(named, str) else named) if cell not in held]
            if stray:
                strays[entry["name"]] = f"{path}: bench {entry['name']} names cell {stray[0]}, which the configuration does not hold"
            owners.setdefault(entry["name"], set()).add(path.stem)
    for bench in benches:
        if bench not in owners and bench in unbuilt:
            pending = pending_keys(configs / "pending")
            listed = [key for key in unbuilt[bench] if key in pending]
            unlisted = [key for key in unbuilt[bench] if key not in pending]
            words = [f"bench {bench} is not built yet"]
            if listed:
                words.append(f"its rows stand in {configs / 'pending'}: {', '.join(listed)}")
            if unlisted:
                words.append(f"and these are not in {configs / 'pending'}: {', '.join(unlisted)}")
            raise InputError("; ".join(words))
        if bench not in owners:
            raise InputError(f"unknown bench {bench} (benches in {configs}: {', '.join(sorted(owners)) or 'none'})")
        if bench in strays:
            raise InputError(strays[bench])
        if len(owners[bench]) > 1:
            raise InputError(f"bench {bench} belongs to more than one configuration in {configs}: {', '.join(sorted(owners[bench]))}")

    # group the benches by cell
    cells = {}
    for bench in benches:
        (name,) = owners[bench]
        if name not in cells:
            cells[name] = configuration(name, configs / f"{name}.toml", bench, corners)
        cells[name].benches.append(bench)

    # check that some row reads every bench, because values.csv holds row figures alone
    for cell in cells.values():
        read = {bench for bench, _ in cell.figures.values()}
        for bench in cell.benches:
            if bench not in cell.last_logs:
                raise InputError(f"{cell.config}: no [[bench]] named {bench}")
            if bench not in read:
                raise InputError(f"{cell.config}: no [[spec]] row reads a figure of bench {bench}, so signoff sim reports none")
    return list(cells.values())


def pending_keys(path):
    """The keys of the pending list, the first word of every row."""
    try:
        text = Path(path).read_text()
    except OSError:
        return set()
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def configuration(name, path, bench, corners):
    if not path.is_file():
        raise InputError(f"{path}: no sign-off configuration for cell {name}, which bench {bench} names")
    merged = spec.configuration(path)

    known = [entry["name"] for entry in merged["corner"]]
    for corner in corners:
        if corner not in known:
            raise InputError(f"{path}: unknown corner {corner} (corners: {', '.join(known) or 'none'})")

    figures = {}
    for entry in merged["spec"]:
        source, dot, figure = str(entry.get("figure", "")).partition(".")
        if dot and figure:
            figures[entry["name"]] = (source, figure)

    # pick the log that each run writes last
    last_logs = {}
    for entry in merged["bench"]:
        last_logs[entry["name"]] = "post.log" if "post" in entry else "command.log" if "command" in entry else "run.log"
    return Cell(name, path, figures, last_logs)


# One signoff sim for each cell

def simulate(signoff, cell, corners, at, jobs, schematic, out):
    """Run the cell's benches in one call and return its values.csv and exit status."""
    folder = out / cell.name
    command = [signoff, "sim", str(cell.config), *cell.benches, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    for entry in at:
        command += ["--at", entry]
    print(f"sim: signoff {shlex.join(command[1:])}", flush=True)

    # keep the log beside the output folder, because signoff refuses a folder that holds files of others
    out.mkdir(parents=True, exist_ok=True)
    log = out / f"{cell.name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        try:
            watch(process, folder / "spec", cell, corners)
        except BaseException:
            process.terminate()
            process.wait()
            raise

    for line in log.read_text(errors="replace").splitlines():
        print(f"  signoff: {line}")
    if process.returncode not in (0, 1):
        raise InputError(f"{log}: signoff sim exited with status {process.returncode}")
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise InputError(f"{values}: signoff sim wrote no values")
    return values, process.returncode


def watch(process, spec, cell, corners):
    """Print a line as each run folder ends, until signoff exits."""
    start, clock, reported = time.monotonic(), time.time(), set()
    while True:
        ended = process.poll() is not None

        # Skip logs older than the call, because signoff empties an earlier run's folders only after it starts.
        # Read the open files after listing the logs, so that a log opened in between is not taken as closed.
        candidates = []
        for bench in cell.benches:
            if (spec / bench).is_dir():
                candidates += [folder for folder in sorted((spec / bench).iterdir()) if folder.is_dir() and folder not in reported]
        last = {folder: folder if ended else folder / cell.last_logs[folder.parent.name] for folder in candidates}
        candidates = [folder for folder in candidates if fresh(last[folder], clock)]
        held = set() if ended else open_files(process.pid)

        for folder in candidates:
            if ended or str((folder / cell.last_logs[folder.parent.name]).resolve()) not in held:
                reported.add(folder)
                print(f"sim: {run_label(folder, corners)} ended after {time.monotonic() - start:.0f} s", flush=True)
        if ended:
            return
        time.sleep(0.5)


def fresh(path, clock):
    try:
        return path.stat().st_mtime >= clock - 1
    except OSError:
        return False


def open_files(pid):
    held = set()
    try:
        entries = list(Path(f"/proc/{pid}/fd").iterdir())
    except OSError:
        return held
    for entry in entries:
        try:
            held.add(os.readlink(entry))
        except OSError:
            continue
    return held


def run_label(folder, corners):
    """bench, corner and the rest of signoff's folder name (mos_tt_vin_3.3 gives mos_tt vin_3.3)."""
    name = folder.name
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return " ".join(filter(None, [folder.parent.name, corner, name[len(corner) + 1:]]))
    return f"{folder.parent.name} {name}"


# Figures

def read_values(path, cell, corners):
    """The figures of signoff's values.csv, one per bench, corner, parameters and value."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not set(VALUE_COLUMNS) <= set(reader.fieldnames):
        raise InputError(f"{path}: not a values table (columns {', '.join(reader.fieldnames or [])})")

    found = {}
    for number, line in enumerate(reader, start=2):
        where = f"{path}:{number}"
        if None in line or any(line[column] is None for column in VALUE_COLUMNS):
            raise InputError(f"{where}: not {len(VALUE_COLUMNS)} columns")
        if line["row"] not in cell.figures:
            raise InputError(f"{where}: row {line['row']} is not a row of {cell.config}")
        bench, figure = cell.figures[line["row"]]
        corner, parameters = split_where(line["where"], corners, where)
        try:
            value = float(line["value"])
        except ValueError:
            raise InputError(f"{where}: not a value: {line['value']!r}") from None

        # merge the rows that read one figure
        key = (bench, corner, parameters, figure, line["value"], line["unit"], line["netlist"])
        if key not in found:
            found[key] = {"cell": cell.name, "bench": bench, "corner": corner, "parameters": parameters, "figure": figure,
                          "value": line["value"], "unit": line["unit"], "rows": [], "netlist": line["netlist"],
                          "finite": math.isfinite(value)}
        found[key]["rows"].append(line["row"])

    # require a figure of every bench at every corner
    results = list(found.values())
    covered = {(result["bench"], result["corner"]) for result in results if result["finite"]}
    missing = [f"{bench} at {corner}" for bench in cell.benches for corner in corners if (bench, corner) not in covered]
    if missing:
        raise InputError(f"{path}: no figure of {', '.join(missing)}")

    for result in results:
        result["rows"] = " ".join(result["rows"])
        del result["finite"]
    return results


def split_where(text, corners, where):
    """The corner and the rest of a place that signoff writes ("mos_tt vin=3.3", "mos_tt, mean of 30 samples")."""
    match = re.fullmatch(r"([\w.+-]+)(?:[ ,]+(.*))?", text.strip())
    if not match or match[1] not in corners:
        raise InputError(f"{where}: {text!r} is at none of the corners {', '.join(corners)}")
    return match[1], (match[2] or "").strip()


def format_table(results):
    columns = ["bench", "corner", "parameters", "figure", "value", "unit", "rows"]
    lines = [columns] + [[result[column] for column in columns] for result in results]
    widths = [max(len(line[n]) for line in lines) for n in range(len(columns))]
    return "\n".join("  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip() for line in lines)


def csv_text(results):
    stream = io.StringIO()
    writer = csv.DictWriter(stream, RESULT_COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(results)
    return stream.getvalue()
