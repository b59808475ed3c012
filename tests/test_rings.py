# Ring check tests

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "rings.py"

spec = importlib.util.spec_from_file_location("rings", SCRIPT)
rings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rings)

from manystage import kit  # noqa: E402

UNIT_UM = 10
PITCH_UM = 14
CORE = {(1, 1), (1, 2), (2, 1), (2, 2)}


@pytest.fixture(scope="module")
def cmim_library():
    for path in kit.klayout_python():
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401

    library = db.Library.library_by_name(kit.PCELL_LIBRARY)
    assert library is not None, "SG13_dev PCell library did not register"
    return library


def new_layout():
    layout = db.Layout()
    layout.technology_name = kit.TECHNOLOGY
    return layout, layout.create_cell("TOP")


def draw(layout, cell, name, *boxes):
    layer = layout.layer(rings.kit_layers()[name])
    for box in boxes:
        cell.shapes(layer).insert(box)


def report(violations):
    for violation in violations:
        print(violation)
    print(f"{len(violations)} violations")
    return violations


# Draw capacitor units with the kit PCell
def place_unit(layout, cell, unit, x, y, shorted):
    cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
    if shorted:
        # Tie the top plate to the Metal5 rim just outside the MIM edge
        draw(layout, cell, "TopVia1", db.DBox(x - 0.5, y + 4.79, x - 0.08, y + 5.21))
        draw(layout, cell, "TopMetal1", db.DBox(x - 0.55, y + 4.5, x + 1.0, y + 5.5))


def capacitor_layout(library, columns=4, rows=4, active=CORE, missing=(), open_dummies=(), xs=None, ys=None):
    layout, cell = new_layout()
    unit = layout.create_cell("cmim", library.name(), {"w": f"{UNIT_UM}u", "l": f"{UNIT_UM}u"})
    assert unit is not None, "cmim PCell did not build"
    xs = xs or [column * PITCH_UM for column in range(columns)]
    ys = ys or [row * PITCH_UM for row in range(rows)]
    for column, x in enumerate(xs):
        for row, y in enumerate(ys):
            site = (column, row)
            if site in missing:
                continue
            shorted = site not in active and site not in open_dummies
            place_unit(layout, cell, unit, x, y, shorted)
    return layout, cell


def centre(column, row):
    return column * PITCH_UM + UNIT_UM / 2, row * PITCH_UM + UNIT_UM / 2


def flagged(violations, rule):
    return sorted((round(v.x, 3), round(v.y, 3)) for v in violations if v.rule == rule)


# Dummy ring
def test_clean_array_passes(cmim_library):
    layout, cell = capacitor_layout(cmim_library)
    result = rings.survey(layout, cell)
    report(result.violations)
    assert len(result.units) == 16
    assert sum(not unit.shorted for unit in result.units) == 4
    assert result.violations == []


def test_missing_side_dummy_fails(cmim_library):
    layout, cell = capacitor_layout(cmim_library, missing={(0, 1)})
    violations = report(rings.check(layout, cell))
    messages = {(v.x, v.y): v.message for v in violations}
    assert sorted(messages) == [centre(1, 1), centre(1, 2)]
    assert messages[centre(1, 1)].endswith("at its left")
    assert messages[centre(1, 2)].endswith("at its lower left")


def test_missing_corner_dummy_fails(cmim_library):
    layout, cell = capacitor_layout(cmim_library, missing={(3, 3)})
    violations = report(rings.check(layout, cell))
    assert flagged(violations, rings.DUMMY) == [centre(2, 2)]
    assert violations[0].message.endswith("upper right")


def test_unshorted_dummy_fails(cmim_library):
    layout, cell = capacitor_layout(cmim_library, open_dummies={(0, 2)})
    violations = report(rings.check(layout, cell))
    assert centre(0, 2) in flagged(violations, rings.DUMMY)


def test_lone_active_unit_fails(cmim_library):
    layout, cell = capacitor_layout(cmim_library, columns=1, rows=1, active={(0, 0)})
    violations = report(rings.check(layout, cell))
    assert flagged(violations, rings.DUMMY) == [centre(0, 0)]
    assert "pitch none x none" in violations[0].message


@pytest.mark.parametrize("xs, side", [([0, 14, 30], "right"), ([0, 16, 30], "left")])
def test_uneven_spacing_fails_either_way(cmim_library, xs, side):
    layout, cell = capacitor_layout(cmim_library, columns=3, rows=3, active={(1, 1)}, xs=xs)
    violations = report(rings.check(layout, cell))
    assert len(violations) == 1
    assert "pitch 14 x 14" in violations[0].message
    assert violations[0].message.endswith(f"at its {side}, lower {side}, upper {side}")


def test_dummy_of_other_size_fails(cmim_library):
    layout, cell = capacitor_layout(cmim_library, missing={(0, 0)})
    small = layout.create_cell("cmim", cmim_library.name(), {"w": "8u", "l": "8u"})
    place_unit(layout, cell, small, 0, 0, True)
    violations = report(rings.check(layout, cell))
    assert flagged(violations, rings.DUMMY) == [centre(1, 1)]


def test_topvia1_over_mim_does_not_short(cmim_library):
    layout, cell = capacitor_layout(cmim_library, columns=1, rows=1, active=set())
    draw(layout, cell, "TopVia1", db.DBox(2, 2, 2.42, 2.42))
    result = rings.survey(layout, cell)
    assert [unit.shorted for unit in result.units] == [True]

    # Remove the rim via, so only the via over the MIM is left
    layout.clear_layer(layout.find_layer(rings.kit_layers()["TopVia1"]))
    draw(layout, cell, "TopVia1", db.DBox(2, 2, 2.42, 2.42))
    result = rings.survey(layout, cell)
    assert [unit.shorted for unit in result.units] == [False]


def test_short_through_lower_metal(cmim_library):
    layout, cell = capacitor_layout(cmim_library, columns=1, rows=1, active={(0, 0)})
    draw(layout, cell, "Via4", db.DBox(-0.5, 2, -0.1, 2.4))
    draw(layout, cell, "Metal4", db.DBox(-4, 1.8, -0.05, 2.6))
    draw(layout, cell, "Via4", db.DBox(-3.8, 2, -3.4, 2.4))
    draw(layout, cell, "Metal5", db.DBox(-4, 1.8, -3, 6))
    draw(layout, cell, "TopVia1", db.DBox(-3.8, 5, -3.38, 5.42))
    draw(layout, cell, "TopMetal1", db.DBox(-4, 4.8, 1, 5.6))
    result = rings.survey(layout, cell)
    assert [unit.shorted for unit in result.units] == [True]


# Guard ring
RING_OUTER = db.DBox(-6, -6, 27, 27)
RING_INNER = db.DBox(-4, -4, 25, 25)


def ring_region(layout, outer, inner, cuts):
    region = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    for cut in cuts:
        region -= db.Region(cut.to_itype(layout.dbu))
    return region


def draw_ring(layout, cell, tap_cuts=(), metal_cuts=(), contacts=True):
    dbu = layout.dbu
    tap = ring_region(layout, RING_OUTER, RING_INNER, tap_cuts)
    metal = ring_region(layout, RING_OUTER, RING_INNER, list(tap_cuts) + list(metal_cuts))
    draw(layout, cell, "Activ", *tap.each())
    draw(layout, cell, "Metal1", *metal.each())
    draw(layout, cell, "pSD", *ring_region(layout, RING_OUTER.enlarged(0.5, 0.5), RING_INNER.enlarged(-0.5, -0.5), ()).each())
    if contacts:
        squares = db.Region()
        for step in range(33):
            position = -5 + step
            for x, y in ((position, -5), (position, 26), (-5, position), (26, position)):
                squares.insert(db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08).to_itype(dbu))
        draw(layout, cell, "Cont", *(squares & metal).each())


def draw_gate(layout, cell, x, y):
    draw(layout, cell, "Activ", db.DBox(x - 1, y - 1, x + 1, y + 1))
    draw(layout, cell, "GatPoly", db.DBox(x - 0.3, y - 1.5, x + 0.3, y + 1.5))


def tub_layout():
    layout, cell = new_layout()
    draw(layout, cell, "nBuLay", db.DBox(0, 0, 20, 20))
    draw(layout, cell, "NWell", db.DBox(-1, -1, 21, 21))
    draw_gate(layout, cell, 10, 10)
    return layout, cell


def test_nbulay_without_a_gate_is_no_tub():
    # the kit's ntap1 draws nBuLay around its own Activ
    layout, cell = new_layout()
    draw(layout, cell, "nBuLay", db.DBox(0, 0, 2, 2))
    draw(layout, cell, "NWell", db.DBox(-1, -1, 3, 3))
    result = rings.survey(layout, cell)
    assert result.tubs == 0
    assert result.violations == []


def test_closed_guard_ring_passes():
    layout, cell = tub_layout()
    draw_ring(layout, cell)
    result = rings.survey(layout, cell, require_tub=True)
    report(result.violations)
    assert result.tubs == 1
    assert result.violations == []


def test_guard_ring_gap_fails():
    layout, cell = tub_layout()
    draw_ring(layout, cell, tap_cuts=[db.DBox(24, 8, 28, 9)])
    violations = report(rings.check(layout, cell))
    assert flagged(violations, rings.GUARD) == [(26.0, 8.5)]
    assert "substrate tap ring around the tub is open" in violations[0].message


@pytest.mark.parametrize("left, right", [(1, 3), (3, 1)])
def test_two_gaps_both_reported(left, right):
    layout, cell = tub_layout()
    draw_ring(layout, cell, tap_cuts=[db.DBox(-7, 8, -3, 8 + left), db.DBox(24, 8, 28, 8 + right)])
    violations = report(rings.check(layout, cell))
    assert flagged(violations, rings.GUARD) == [(-5.0, 8 + left / 2), (26.0, 8 + right / 2)]


def test_metal1_gap_fails():
    layout, cell = tub_layout()
    draw_ring(layout, cell, metal_cuts=[db.DBox(8, 24, 9, 28)])
    violations = report(rings.check(layout, cell))
    assert flagged(violations, rings.GUARD) == [(8.5, 26.0)]
    assert "Metal1" in violations[0].message


def test_ring_without_contacts_fails():
    layout, cell = tub_layout()
    draw_ring(layout, cell, contacts=False)
    violations = report(rings.check(layout, cell))
    assert len(violations) == 1
    assert "no contacts" in violations[0].message


def test_tap_inside_nwell_does_not_count():
    layout, cell = tub_layout()
    draw_ring(layout, cell)
    draw(layout, cell, "NWell", db.DBox(10, 23, 12, 30))
    violations = report(rings.check(layout, cell))
    assert flagged(violations, rings.GUARD) == [(11.0, 26.0)]


def test_tub_without_ring_fails():
    layout, cell = tub_layout()
    violations = report(rings.check(layout, cell))
    assert flagged(violations, rings.GUARD) == [(10.0, 10.0)]
    assert "no closed substrate tap ring" in violations[0].message


def test_isolated_pwell_tub():
    layout, cell = new_layout()
    draw(layout, cell, "nBuLay", db.DBox(-1, -1, 21, 21))
    draw(layout, cell, "NWell", *ring_region(layout, db.DBox(-1, -1, 21, 21), db.DBox(1, 1, 19, 19), ()).each())
    inner = ring_region(layout, db.DBox(3, 3, 17, 17), db.DBox(5, 5, 15, 15), ())
    for name in ("Activ", "pSD", "Metal1"):
        draw(layout, cell, name, *inner.each())
    draw(layout, cell, "Cont", db.DBox(3.9, 9.9, 4.1, 10.1))
    draw_gate(layout, cell, 10, 10)
    violations = report(rings.check(layout, cell))
    assert [v.message for v in violations] == ["tub has no closed substrate tap ring with Metal1 around it"]

    # Add the outer ring
    draw_ring(layout, cell)
    assert report(rings.check(layout, cell)) == []


# Required content
def test_required_content_missing():
    layout, cell = new_layout()
    draw(layout, cell, "Metal1", db.DBox(0, 0, 1, 1))
    assert rings.check(layout, cell) == []
    violations = report(rings.check(layout, cell, require_mim=True, require_tub=True))
    assert sorted(v.rule for v in violations) == [rings.DUMMY, rings.GUARD]


# Command line
def run_script(*args):
    completed = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, cwd=ROOT
    )
    print(completed.stdout, completed.stderr)
    return completed


def test_internal_error_fails(tmp_path, monkeypatch):
    def broken(*args):
        raise ValueError("simulated fault")

    layout, cell = tub_layout()
    path = tmp_path / "tub.gds"
    layout.write(str(path))
    monkeypatch.setattr(rings, "survey", broken)
    assert rings.main([str(path)]) == 3


def test_script_missing_file(tmp_path):
    completed = run_script(tmp_path / "absent.gds")
    assert completed.returncode == 2
    assert "no such file" in completed.stderr


def test_script_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02garbage")
    assert run_script(garbled).returncode == 2

    # Cut a real stream short
    layout, cell = tub_layout()
    whole = tmp_path / "whole.gds"
    layout.write(str(whole))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole.read_bytes()[:-40])
    assert run_script(truncated).returncode == 2


def test_script_verdicts(tmp_path, cmim_library):
    clean = tmp_path / "clean.gds"
    layout, cell = capacitor_layout(cmim_library)
    layout.write(str(clean))
    completed = run_script(clean, "--require-mim")
    assert completed.returncode == 0
    assert "16 MIM units (4 active, 12 dummy)" in completed.stdout

    broken = tmp_path / "broken.gds"
    layout, cell = capacitor_layout(cmim_library, missing={(3, 0)})
    layout.write(str(broken))
    completed = run_script(broken)
    assert completed.returncode == 1
    assert "RING.dummy" in completed.stdout

    assert run_script(clean, "--require-tub").returncode == 1
    assert run_script(clean, "--top", "NOPE").returncode == 2


def test_script_two_top_cells(tmp_path):
    layout, cell = tub_layout()
    layout.create_cell("OTHER")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run_script(path).returncode == 2
    completed = run_script(path, "--top", "TOP")
    assert completed.returncode == 1
    assert "RING.guard" in completed.stdout
