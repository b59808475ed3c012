#!/usr/bin/env python3
# Antenna check: the kit's antenna deck through the kit's runner, one run folder a cell

import argparse
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from manystage import kit  # noqa: E402
from manystage.errors import InputError  # noqa: E402

# Rules that every report of the antenna deck lists, found or not. A report without them is
# not a report of that deck.
REQUIRED = ("Ant.a", "Ant.c", "Ant.b_Metal1", "Ant.e_Metal1")

# run_drc.py exits 0 when its report lists no violated rule and 1 when it lists one
RUNNER_CLEAN, RUNNER_VIOLATIONS = 0, 1

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"({NUMBER}),({NUMBER})")


@dataclass
class Item:
    rule: str
    cell: str
    x: float
    y: float

    def __str__(self):
        return f"{self.rule} in cell {self.cell} at ({self.x:.3f}, {self.y:.3f}) um"


@dataclass
class Report:
    top: str
    rules: list = field(default_factory=list)
    items: list = field(default_factory=list)


def _text(element, tag, where):
    found = element.find(tag)
    if found is None:
        raise InputError(f"{where}: no <{tag}> section")
    return (found.text or "").strip()


def _name(text):
    # the deck writes a category as 'Ant.b_Metal2', with the quotes, in an item
    return text.strip().strip("'")


def _place(item, where):
    """Centre of the first polygon, box or edge of an item, in um."""
    values = item.find("values")
    if values is None:
        raise InputError(f"{where}: an item without <values>")
    for value in values.findall("value"):
        text = (value.text or "").strip()
        kind, _, shape = text.partition(":")
        if kind.strip() not in ("polygon", "box", "edge", "edge-pair"):
            continue
        points = [(float(x), float(y)) for x, y in POINT.findall(shape)]
        if not points:
            raise InputError(f"{where}: an item's {kind.strip()} has no point: {text}")
        xs, ys = [x for x, _ in points], [y for _, y in points]
        return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2
    raise InputError(f"{where}: an item without a shape")


def read_report(path):
    """The rules and the items of one report of the antenna deck; anything else raises InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such report")
    if path.stat().st_size == 0:
        raise InputError(f"{path}: the report is empty")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise InputError(f"{path}: {error}") from error
    if root.tag != "report-database":
        raise InputError(f"{path}: not a KLayout report database (<{root.tag}>)")
    report = Report(_text(root, "top-cell", path))
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise InputError(f"{path}: no <categories> or no <items> section")
    report.rules = [_name(_text(category, "name", path)) for category in categories.findall("category")]
    missing = [rule for rule in REQUIRED if rule not in report.rules]
    if missing:
        raise InputError(f"{path}: the report lists no rule {', '.join(missing)}, so the antenna deck did not run")
    for number, item in enumerate(items.findall("item"), 1):
        where = f"{path}, item {number}"
        rule = _name(_text(item, "category", where))
        if rule not in report.rules:
            raise InputError(f"{where}: rule {rule} is not among the report's rules")
        x, y = _place(item, where)
        report.items.append(Item(rule, _text(item, "cell", where) or report.top, x, y))
    return report


def run_cell(gds, out, runner, python=sys.executable):
    """Run the antenna deck on one GDS in out/<cell>, emptied first, and read its report."""
    gds = Path(gds)
    cell = gds.stem
    if not gds.is_file():
        raise InputError(f"{cell}: no GDS at {gds}")
    folder = Path(out) / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [
        python, str(runner), f"--path={gds.resolve()}", f"--topcell={cell}", "--antenna_only",
        f"--run_dir={folder.resolve()}", "--density_thr=1",
    ]
    with open(folder / "runner.txt", "w") as log:
        try:
            completed = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
        except OSError as error:
            raise InputError(f"{cell}: the kit's runner could not start: {error}") from error
    if completed.returncode not in (RUNNER_CLEAN, RUNNER_VIOLATIONS):
        raise InputError(f"{cell}: the kit's runner exited {completed.returncode}, see {folder / 'runner.txt'}")
    report = read_report(folder / f"{cell}_{cell}_antenna.lyrdb")
    if report.top != cell:
        raise InputError(f"{cell}: the report is of cell {report.top}")
    if completed.returncode == RUNNER_VIOLATIONS and not report.items:
        raise InputError(f"{cell}: the kit's runner found violations that the report does not list")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's antenna deck on each GDS, one run folder a cell.")
    parser.add_argument("gds", nargs="+", help="layouts to check, each named after its top cell")
    parser.add_argument("--out", default="build/antenna", help="folder of the run folders (default %(default)s)")
    parser.add_argument("--kit", default=kit.KIT, help="kit under PDK_ROOT (default %(default)s)")
    args = parser.parse_args(argv)

    try:
        runner = kit.drc_runner(args.kit)
    except InputError as error:
        print(f"antenna: error: {error}", file=sys.stderr)
        return 2

    # Every cell is run, so that one report names each failing cell.
    violations, errors = 0, 0
    for gds in args.gds:
        cell = Path(gds).stem
        start = time.monotonic()
        try:
            report = run_cell(gds, args.out, runner)
        except InputError as error:
            print(f"antenna: error: {error}", file=sys.stderr)
            print(f"antenna: {cell}: NOT CHECKED")
            errors += 1
            continue
        for item in report.items:
            print(f"antenna: {cell}: {item}")
        seconds = time.monotonic() - start
        verdict = "clean" if not report.items else f"{len(report.items)} violations"
        print(f"antenna: {cell}: {verdict} ({len(report.rules)} rules, {seconds:.1f} s)", flush=True)
        violations += bool(report.items)

    print(f"antenna: {len(args.gds)} cells, {violations} with violations, {errors} not checked")
    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
