# Stacked row tests

import time
from collections import Counter

import klayout.db as db
import pytest

from conftest import ROOT
from manystage import kit, layout, sizing, topology
from manystage.layout import kit_cells, layers, route, row

NAME = "select"
SIZING = ROOT / "sizing" / "pump2.json"
RAILS = ("vdd", "vss")


@pytest.fixture(scope="module")
def drawn():
    checked = []
    real = route.check

    # record every net that the router's own check passes
    def recording(shapes, spacing=route.SPACE, fixed=None):
        real(shapes, spacing, fixed)
        checked.append(sorted(shapes))

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(route, "check", recording)
        start = time.time()
        found, top = layout.draw_cell(NAME, sizing.load(SIZING))
    box = top.bbox()
    print(f"rows: drew {NAME} in {time.time() - start:.1f} s, {box.width() / 1000:g} x {box.height() / 1000:g} um")
    return found, top, checked


def devices(found, top):
    """The kit transistors placed in the cell, with their model and the y span of each."""
    placed = []
    for inst in top.each_inst():
        child = found.cell(inst.cell_index)
        if not child.is_pcell_variant():
            continue
        model = child.pcell_declaration().name()
        if model in kit_cells.Kit.MODELS.values():
            parameters = child.pcell_parameters_by_name()
            placed.append(((model, parameters["w"], parameters["l"], parameters["ng"]), inst.bbox()))
    return placed


def test_select_fills_the_planned_rows(drawn):
    found, top, _ = drawn
    count = row.STACKED[NAME]
    bands = Counter()
    for _, box in devices(found, top):
        k = box.bottom // row.ROW_PITCH
        assert box.top <= k * row.ROW_PITCH + row.HEIGHT, f"a transistor at {box} leaves its row"
        bands[k] += 1
    print(f"rows: transistors by row {dict(sorted(bands.items()))}")
    assert sorted(bands) == list(range(count))


def test_select_draws_every_device_once(drawn):
    found, top, _ = drawn
    cell = topology.cell(NAME)
    sized = sizing.load(SIZING)["cells"][NAME]["devices"]
    expected = Counter()
    for m in cell.devices:
        entry = sized[m.name]
        expected[(kit_cells.Kit.MODELS[m.model], kit.um(entry["w_um"]), kit.um(entry["l_um"]), entry["ng"])] += 1
    placed = Counter(key for key, _ in devices(found, top))
    print(f"rows: {sum(placed.values())} transistors drawn, {len(cell.devices)} in the netlist")
    assert placed == expected


def test_select_height_is_whole_rows(drawn):
    found, top, _ = drawn
    count = row.STACKED[NAME]
    metal1 = [shape.box for shape in top.shapes(found.layer(*layers.METAL1)).each() if shape.is_box()]
    length = max(box.width() for box in metal1)
    # A vdd well tie can lie under the whole rail with the same Metal1, so count each span once.
    rails = sorted({(box.bottom, box.top) for box in metal1 if box.left == 0 and box.width() == length})
    print(f"rows: {len(rails)} rails of {length / 1000:g} um, from {rails[0][0]} to {rails[-1][1]} nm")

    # expect a vss rail at the foot and a vdd rail at the head of every row
    heights = row.frame()
    expected = []
    for k in range(count):
        expected += [(k * row.ROW_PITCH, k * row.ROW_PITCH + heights.vss_top),
                     (k * row.ROW_PITCH + heights.vdd_bottom, k * row.ROW_PITCH + row.HEIGHT)]
    assert rails == expected
    assert rails[-1][1] - rails[0][0] + row.ROW_PITCH - row.HEIGHT == count * row.ROW_PITCH


def test_select_routes_without_short_or_open(drawn):
    _, _, checked = drawn
    cell = topology.cell(NAME)
    nets = {net for m in cell.devices for net in (m.gate, m.drain, m.source)} - set(RAILS)
    print(f"rows: the router's check ran {len(checked)} time(s), over {len(checked[0]) if checked else 0} nets")
    assert len(checked) == 1
    assert set(checked[0]) == nets


def test_select_ports_are_labelled_as_in_one_row(drawn):
    found, top, _ = drawn
    labels = {}
    for metal in (1, 2):
        for shape in top.shapes(found.layer(*layers.label(metal))).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((metal, shape.text.x, shape.text.y))
    print(f"rows: labels {sorted(labels)}")
    for port in topology.cell(NAME).ports:
        assert len(labels.get(port, [])) == 1, f"port {port} needs exactly one label"
        metal, x, y = labels[port][0]
        assert metal == (1 if port in RAILS else 2), f"{port} is labelled on {layers.name(metal)}"
        shapes = db.Region(top.begin_shapes_rec(found.layer(*layers.metal(metal))))
        assert shapes.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, f"{port} is not on metal"
