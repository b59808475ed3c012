# Layout generator tests

import importlib.util

import klayout.db as db
import pytest

from conftest import ROOT
from manystage import layout, sizing, topology
from manystage.errors import InputError
from manystage.layout import bank, draw, kit_cells, layers, row

CELL = "doubler_stage"
SPDT = "spdt"
ROWS = (*topology.LOGIC, "clkgen")
SIZING = ROOT / "sizing" / "pump2.json"

spec = importlib.util.spec_from_file_location("rings", ROOT / "rules" / "rings.py")
rings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rings)


def build(tmp_path_factory, name):
    out = tmp_path_factory.mktemp(name)
    print(f"layout: building {name} into {out}")
    path = layout.build(name, sizing.load(SIZING), out)
    print(f"layout: wrote {path.name}, {path.stat().st_size} bytes")
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(tmp_path_factory, CELL)


@pytest.fixture(scope="module")
def built_spdt(tmp_path_factory):
    return build(tmp_path_factory, SPDT)


@pytest.fixture(scope="module", params=[CELL, SPDT, *ROWS])
def each_built(request, tmp_path_factory):
    return request.param, build(tmp_path_factory, request.param)


def read(path, name=CELL):
    found = db.Layout()
    found.read(str(path))
    return found, found.cell(name)


def check_labels(path, name):
    found, top = read(path, name)
    labels = {}
    for index in found.layer_indexes():
        info = found.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype, shape.text.x, shape.text.y)
    print(f"layout: labels {sorted(labels)}")
    metals = {number for number, _ in layers.METALS}
    for port in topology.cell(name).ports:
        assert port in labels, f"no label for port {port}"
        number, datatype, x, y = labels[port]
        assert number in metals and datatype == layers.LABEL
        metal = db.Region(top.begin_shapes_rec(found.layer(number, 0)))
        assert metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, f"{port} is not on metal"


def test_build_writes_gds_and_picture(each_built):
    _, built = each_built
    assert built.is_file()
    assert built.with_suffix(".png").is_file()
    leftovers = [path.name for path in built.parent.iterdir() if path.name.startswith(".")]
    print(f"layout: files {sorted(path.name for path in built.parent.iterdir())}")
    assert leftovers == []


def test_every_port_is_labelled_on_its_metal(each_built):
    check_labels(each_built[1], each_built[0])


def test_same_sizing_gives_same_bytes(each_built, tmp_path):
    name, path = each_built
    again = layout.build(name, sizing.load(SIZING), tmp_path)
    print(f"layout: second build of {name}, {again.stat().st_size} bytes")
    assert again.read_bytes() == path.read_bytes()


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


def test_spdt_has_one_active_unit_per_coupling_capacitor(built_spdt):
    found, top = read(built_spdt, SPDT)
    result = rings.survey(found, top, require_mim=True, require_tub=True)
    for violation in result.violations:
        print(violation)
    active = [unit for unit in result.units if not unit.shorted]
    unit = sizing.load(SIZING)["unit_cap"]
    sized = sizing.load(SIZING)["cells"][SPDT]["banks"]
    print(f"layout: {len(active)} active units, {len(result.units) - len(active)} dummies, {result.tubs} tubs")
    assert result.violations == []
    assert sorted(sized) == ["cp", "cq"]
    assert all(entry["units"] == 1 for entry in sized.values())
    assert len(active) == 2
    assert len(result.units) == 12
    for one in active:
        print(f"layout: active unit {one.box}")
        assert (one.box.width(), one.box.height()) == (unit["w_um"] * 1000, unit["l_um"] * 1000)
    assert active[0].box.bottom == active[1].box.bottom
    assert result.tubs == 1


def test_spdt_refuses_a_capacitor_of_two_units(tmp_path):
    wide = sizing.load(SIZING)
    wide["cells"][SPDT]["banks"]["cp"]["units"] = 2
    with pytest.raises(InputError) as caught:
        layout.build(SPDT, wide, tmp_path)
    print(f"layout: {caught.value}")
    assert "single units" in str(caught.value)


def test_logic_rows_share_one_height():
    sized = sizing.load(SIZING)
    widest = max(entry["w_um"] / entry["ng"] for name in ROWS for entry in sized["cells"][name]["devices"].values())
    print(f"layout: widest finger {widest:g} um, row of {row.HEIGHT / 1000:g} um for fingers up to {row.FINGER / 1000:g} um")
    assert round(widest * 1000) <= row.FINGER
    for name in ROWS:
        found, top = layout.draw_cell(name, sized)
        rails = [shape.box for shape in top.shapes(found.layer(*layers.pin(1))).each()]
        height = max(box.top for box in rails) - min(box.bottom for box in rails)
        print(f"layout: {name} rails {height / 1000:g} um apart, {top.bbox().width() / 1000:g} um long")
        assert len(rails) == 2
        assert height == row.HEIGHT


def test_pmos_on_en_sit_in_a_well_of_their_own():
    sized = sizing.load(SIZING)
    for name, count in (("inv", 1), ("invg", 1), ("clkgen", 2)):
        found, top = layout.draw_cell(name, sized)
        wells = db.Region(top.begin_shapes_rec(found.layer(*layers.NWELL))).merged()
        print(f"layout: {name} has {wells.count()} NWells")
        assert wells.count() == count
        assert wells.space_check(1800).is_empty()


def test_row_refuses_a_finger_too_wide(tmp_path):
    wide = sizing.load(SIZING)
    wide["cells"]["inv"]["devices"]["mp_a"].update(w_um=3.0, ng=1)
    with pytest.raises(InputError) as caught:
        layout.build("inv", wide, tmp_path)
    print(f"layout: {caught.value}")
    assert "more than the row's 2 um" in str(caught.value)
    assert not any(tmp_path.iterdir())
