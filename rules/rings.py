#!/usr/bin/env python3
# Dummy and guard ring check

import argparse
import functools
import re
import sys
import traceback
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from manystage import kit  # noqa: E402
from manystage.errors import InputError  # noqa: E402

DUMMY = "RING.dummy"
GUARD = "RING.guard"

CONDUCTORS = [
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
    "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
]
LAYER_NAMES = CONDUCTORS + ["MIM", "Vmim", "Activ", "pSD", "NWell", "nBuLay", "Cont", "GatPoly"]

SIDES = {
    "left": (-1, 0),
    "right": (1, 0),
    "lower side": (0, -1),
    "upper side": (0, 1),
    "lower left": (-1, -1),
    "lower right": (1, -1),
    "upper left": (-1, 1),
    "upper right": (1, 1),
}

# Closing steps in um, tried in turn to bridge a gap in an open ring
CLOSING_UM = [0.25, 0.5, 1, 2, 4, 8, 16, 32]
GAP_SEARCH_UM = 50


@dataclass
class Violation:
    rule: str
    x: float
    y: float
    message: str

    def __str__(self):
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.message}"


@dataclass
class Unit:
    box: db.Box
    shorted: bool


@dataclass
class Result:
    cell: str
    units: list = field(default_factory=list)
    tubs: int = 0
    violations: list = field(default_factory=list)


# Read layer numbers from the kit's layer properties
@functools.cache
def kit_layers():
    path = kit.kit_dir() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise InputError(f"no layer properties file at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise InputError(f"{path}: {error}") from error
    found = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name") or ""
        source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name.endswith(".drawing") and source:
            found[name[: -len(".drawing")]] = db.LayerInfo(int(source[1]), int(source[2]))
    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise InputError(f"{path}: no drawing layer for {', '.join(missing)}")
    return {name: found[name] for name in LAYER_NAMES}


def flat_region(layout, cell, name):
    index = layout.find_layer(kit_layers()[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def resolve_cell(layout, top):
    if isinstance(top, db.Cell):
        return top
    cell = layout.cell(top)
    if cell is None:
        raise InputError(f"no cell named {top}")
    return cell


def inside_point(polygon):
    if polygon.is_box():
        return polygon.bbox().center()

    # Average the corners of one convex piece, which always lies inside it
    piece = list(polygon.decompose_convex()[0].each_point())
    return db.Point(sum(p.x for p in piece) // len(piece), sum(p.y for p in piece) // len(piece))


def um(layout, point):
    return point.x * layout.dbu, point.y * layout.dbu


# Find each MIM unit and whether its plates are shorted
def capacitor_units(layout, cell):
    regions = {name: flat_region(layout, cell, name) for name in CONDUCTORS}
    mim = flat_region(layout, cell, "MIM").merged()
    if mim.is_empty():
        return []

    # Treat TopVia1 over MIM as Vmim, as the kit's LVS deck does, because it lands on the top plate
    plate_via = (flat_region(layout, cell, "Vmim") + regions["TopVia1"]) & mim
    regions["TopVia1"] = regions["TopVia1"] - mim

    # Connect the metal stack
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    for name, region in regions.items():
        extractor.register(region, name)
    extractor.register(mim, "MIM")
    extractor.register(plate_via, "plate_via")
    for lower, via, upper in zip(CONDUCTORS[0::2], CONDUCTORS[1::2], CONDUCTORS[2::2]):
        extractor.connect(regions[lower])
        extractor.connect(regions[lower], regions[via])
        extractor.connect(regions[via], regions[upper])
    extractor.connect(regions["TopMetal2"])
    extractor.connect(mim)
    extractor.connect(mim, plate_via)
    extractor.connect(plate_via, regions["TopMetal1"])
    extractor.extract_netlist()

    # Compare the net of each top plate with the Metal5 under it
    units = []
    for polygon in mim.each():
        top_net = extractor.probe_net(mim, inside_point(polygon))
        bottom = regions["Metal5"] & db.Region(polygon)
        bottom_net = None
        if not bottom.is_empty():
            bottom_net = extractor.probe_net(regions["Metal5"], inside_point(next(bottom.each())))
        shorted = (
            top_net is not None
            and bottom_net is not None
            and top_net.cluster_id == bottom_net.cluster_id
        )
        units.append(Unit(polygon.bbox(), shorted))
    return units


def nearest_step(origin, positions):
    steps = [abs(position - origin) for position in positions if position != origin]
    return min(steps) if steps else None


# Check that every active unit has a unit at its pitch on all eight sides
def check_dummies(layout, units):
    placed = set()
    rows = {}
    columns = {}
    for unit in units:
        box = unit.box
        size = (box.width(), box.height())
        placed.add(size + (box.left, box.bottom))
        rows.setdefault(size + (box.bottom,), []).append(box.left)
        columns.setdefault(size + (box.left,), []).append(box.bottom)

    violations = []
    for unit in units:
        if unit.shorted:
            continue
        box = unit.box
        size = (box.width(), box.height())
        pitch_x = nearest_step(box.left, rows[size + (box.bottom,)])
        pitch_y = nearest_step(box.bottom, columns[size + (box.left,)])

        missing = []
        for side, (step_x, step_y) in SIDES.items():
            if (step_x and pitch_x is None) or (step_y and pitch_y is None):
                missing.append(side)
                continue
            left = box.left + step_x * (pitch_x or 0)
            bottom = box.bottom + step_y * (pitch_y or 0)
            if size + (left, bottom) not in placed:
                missing.append(side)
        if not missing:
            continue

        x, y = um(layout, box.center())
        dimensions = f"{box.width() * layout.dbu:g} x {box.height() * layout.dbu:g} um"
        pitch = "pitch " + " x ".join(
            "none" if step is None else f"{step * layout.dbu:g}" for step in (pitch_x, pitch_y)
        )
        violations.append(Violation(
            DUMMY, x, y,
            f"active {dimensions} unit ({pitch}) has no unit of its size at its {', '.join(missing)}",
        ))
    return violations


# Find the ring polygon that encloses the tub in its hole
def enclosing_ring(ring, extent):
    for polygon in ring.each():
        if polygon.holes() == 0:
            continue
        shape = db.Region(polygon)
        if (extent - shape.hulls()).is_empty() and (extent & shape).is_empty():
            return shape
    return None


# Bridge the smallest gap that closes a ring around the tub and report where it was
def locate_gaps(layout, ring, extent):
    search = extent.bbox().enlarged(int(round(GAP_SEARCH_UM / layout.dbu)))
    nearby = ring.not_interacting(extent).interacting(db.Region(search))
    if nearby.is_empty():
        return []
    for closing in CLOSING_UM:
        distance = int(round(closing / layout.dbu))
        closed = enclosing_ring(nearby.sized(distance).sized(-distance), extent)
        if closed is not None:
            gaps = sorted((closed - nearby).each(), key=lambda gap: (gap.bbox().left, gap.bbox().bottom))
            return [um(layout, gap.bbox().center()) for gap in gaps]
    return []


def tub_extent(nwell, tub):
    tub_region = db.Region(tub)
    return (tub_region + nwell.interacting(tub_region)).merged().hulls()


# Check that every tub sits in the hole of a contacted substrate tap ring
def check_guards(layout, cell):
    # The kit's ntap1 draws nBuLay around its own Activ, so only nBuLay over a gate is a tub
    gates = flat_region(layout, cell, "GatPoly") & flat_region(layout, cell, "Activ")
    tubs = flat_region(layout, cell, "nBuLay").merged().interacting(gates)
    if tubs.is_empty():
        return 0, []
    nwell = flat_region(layout, cell, "NWell").merged()
    tap = ((flat_region(layout, cell, "Activ") & flat_region(layout, cell, "pSD")) - nwell).merged()
    strap = (tap & flat_region(layout, cell, "Metal1")).merged()
    contacts = flat_region(layout, cell, "Cont")

    violations = []
    for tub in tubs.each():
        extent = tub_extent(nwell, tub)
        centre = um(layout, extent.bbox().center())
        ring = enclosing_ring(strap, extent)
        if ring is not None:
            if (ring & contacts).is_empty():
                x, y = um(layout, ring.bbox().center())
                violations.append(Violation(GUARD, x, y, "substrate tap ring around the tub carries no contacts"))
            continue

        if enclosing_ring(tap, extent) is not None:
            gaps = locate_gaps(layout, strap, extent)
            message = "Metal1 on the substrate tap ring around the tub is open"
        else:
            gaps = locate_gaps(layout, tap, extent)
            message = "substrate tap ring around the tub is open"
        for x, y in gaps:
            violations.append(Violation(GUARD, x, y, f"{message} (tub centre {centre[0]:.3f}, {centre[1]:.3f})"))
        if not gaps:
            violations.append(Violation(GUARD, *centre, "tub has no closed substrate tap ring with Metal1 around it"))
    return tubs.count(), violations


def survey(layout, top, require_mim=False, require_tub=False):
    cell = resolve_cell(layout, top)
    result = Result(cell.name)
    origin = um(layout, cell.bbox().center())

    # Check capacitor arrays
    result.units = capacitor_units(layout, cell)
    if result.units:
        result.violations += check_dummies(layout, result.units)
    elif require_mim:
        result.violations.append(Violation(DUMMY, *origin, f"cell {cell.name} contains no MIM, but MIM was required"))

    # Check tubs
    result.tubs, guard_violations = check_guards(layout, cell)
    result.violations += guard_violations
    if require_tub and result.tubs == 0:
        result.violations.append(Violation(GUARD, *origin, f"cell {cell.name} contains no tub (nBuLay over a gate), but a tub was required"))
    return result


def check(layout, top, require_mim=False, require_tub=False):
    return survey(layout, top, require_mim, require_tub).violations


# Read the GDS and pick its top cell
def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable ({str(error).strip()})") from error
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise InputError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops) or "none"
        raise InputError(f"{path}: expected one top cell, found {len(tops)} ({names}), so pass --top")
    return layout, layout.cell(tops[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check dummy rings around MIM arrays and guard rings around tubs.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--top", help="top cell name (default: the single top cell)")
    parser.add_argument("--require-mim", action="store_true", help="fail when the top cell contains no MIM")
    parser.add_argument("--require-tub", action="store_true", help="fail when the top cell contains no tub")
    args = parser.parse_args(argv)

    try:
        print(f"rings: reading {args.gds}", flush=True)
        layout, cell = load(args.gds, args.top)
        print(f"rings: checking {cell.name}", flush=True)
        result = survey(layout, cell, args.require_mim, args.require_tub)
    except InputError as error:
        print(f"rings: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("rings: error: internal failure, layout not checked", file=sys.stderr)
        return 3

    for violation in result.violations:
        print(violation)
    dummies = sum(unit.shorted for unit in result.units)
    print(
        f"rings: {result.cell}: {len(result.units)} MIM units ({len(result.units) - dummies} active, "
        f"{dummies} dummy), tubs: {result.tubs}, violations: {len(result.violations)}"
    )
    if not result.units and not result.tubs:
        print("rings: note: no MIM and no tub, so nothing was checked")
    return 1 if result.violations else 0


if __name__ == "__main__":
    sys.exit(main())
