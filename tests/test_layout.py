# Layout generator tests

import importlib.util

import klayout.db as db
import pytest

from conftest import ROOT
from manystage import layout, sizing, topology
from manystage.errors import InputError
from manystage.layout import bank, draw, kit_cells, layers

CELL = "doubler_stage"
SIZING = ROOT / "sizing" / "pump2.json"

spec = importlib.util.spec_from_file_location("rings", ROOT / "rules" / "rings.py")
rings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rings)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    print(f"layout: building {CELL} into {out}")
    path = layout.build(CELL, sizing.load(SIZING), out)
    print(f"layout: wrote {path.name}, {path.stat().st_size} bytes")
    return path


def read(path):
    found = db.Layout()
    found.read(str(path))
    return found, found.cell(CELL)


def test_build_writes_gds_and_picture(built):
    assert built.is_file()
    assert built.with_suffix(".png").is_file()
    leftovers = [path.name for path in built.parent.iterdir() if path.name.startswith(".")]
    print(f"layout: files {sorted(path.name for path in built.parent.iterdir())}")
    assert leftovers == []


def test_every_port_is_labelled_on_its_metal(built):
    found, top = read(built)
    labels = {}
    for index in found.layer_indexes():
        info = found.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype, shape.text.x, shape.text.y)
    print(f"layout: labels {sorted(labels)}")
    metals = {number for number, _ in layers.METALS}
    for port in topology.cell(CELL).ports:
        assert port in labels, f"no label for port {port}"
        number, datatype, x, y = labels[port]
        assert number in metals and datatype == layers.LABEL
        metal = db.Region(top.begin_shapes_rec(found.layer(number, 0)))
        assert metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, f"{port} is not on metal"


def test_same_sizing_gives_same_bytes(built, tmp_path):
    again = layout.build(CELL, sizing.load(SIZING), tmp_path)
    print(f"layout: second build {again.stat().st_size} bytes")
    assert again.read_bytes() == built.read_bytes()


def test_unknown_cell_raises_input_error(tmp_path):
    with pytest.raises(InputError) as caught:
        layout.build("no_such_cell", sizing.load(SIZING), tmp_path)
    print(f"layout: {caught.value}")
    assert "\n" not in str(caught.value)
    assert not any(tmp_path.iterdir())


def test_rings_and_units_follow_the_sizing(built):
    found, top = read(built)
    result = rings.survey(found, top, require_mim=True, require_tub=True)
    for violation in result.violations:
        print(violation)
    active = sum(not unit.shorted for unit in result.units)
    sized = sizing.load(SIZING)["cells"][CELL]["banks"]
    print(f"layout: {active} active units, {len(result.units) - active} dummies, {result.tubs} tubs")
    assert result.violations == []
    assert active == sum(entry["units"] for entry in sized.values())
    assert result.tubs == 1


def test_pump_bank_is_common_centroid():
    sized = sizing.load(SIZING)["cells"][CELL]["banks"]
    unit = sizing.load(SIZING)["unit_cap"]
    drawn = db.Layout()
    drawn.dbu = 0.001
    for a, b in (("cp1", "cp2"), ("cp3", "cp4")):
        canvas = draw.Canvas(drawn, drawn.create_cell(a + b))
        counts = {"A": sized[a]["units"], "B": sized[b]["units"]}
        placed = bank.bank(canvas, kit_cells.Kit(drawn), unit["w_um"], unit["l_um"], {"A": ("ta", "b1"), "B": ("tb", "b2")}, counts)
        centres = bank.centroid(placed.units, "A"), bank.centroid(placed.units, "B")
        print(f"layout: {a}/{b} in {placed.rows} rows of {len(placed.columns)} columns, centroids {centres}")
        assert centres[0] == centres[1]
