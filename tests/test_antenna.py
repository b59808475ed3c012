# Antenna step tests: the reading of the kit's reports, made by the kit's runner in the tests,
# the runner's exit codes through a stand-in, and the step on inv

import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

from manystage import sizing
from manystage.errors import InputError
from manystage.layout import draw_cell, layers, write_gds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("antenna", ROOT / "rules" / "antenna.py")
antenna = importlib.util.module_from_spec(spec)
spec.loader.exec_module(antenna)

FAKE_RUNNER = CASES / "antenna_fake_runner.py"
RULES_IN_DECK = 31
# the NMOS gate of inv, where the deck marks a gate whose input net holds too much metal
NMOS_GATE = "polygon: (1.33,3.67;1.33,4.67;1.93,4.67;1.93,3.67)"


def inv_layouts(folder):
    """inv as drawn, and inv with a Metal2 wire 1 um wide and 600 um long on the pin of input a."""
    layout, top = draw_cell("inv", sizing.load(sizing.DEFAULT_PATH))
    for name in ("clean", "wired"):
        (folder / name).mkdir()
    clean = write_gds(layout, top, folder / "clean" / "inv.gds")
    texts = top.shapes(layout.layer(*layers.label(2))).each()
    at = next(shape.text.trans.disp for shape in texts if shape.is_text() and shape.text.string == "a")
    pins = top.shapes(layout.layer(*layers.pin(2))).each()
    pin = next(shape.bbox() for shape in pins if shape.bbox().contains(at))
    wire = db.Box(pin.left - 600_000, pin.bottom, pin.left + 1, pin.bottom + 1_000)
    top.shapes(layout.layer(*layers.METAL2)).insert(wire)
    return clean, write_gds(layout, top, folder / "wired" / "inv.gds")


@pytest.fixture(scope="module")
def reports(tmp_path_factory):
    """The kit's runner's own reports on inv, clean and with the long wire: two real runs."""
    folder = tmp_path_factory.mktemp("antenna")
    clean, wired = inv_layouts(folder)
    runner = antenna.kit.drc_runner()
    found = {}
    for name, gds in (("clean", clean), ("long_wire", wired)):
        out = folder / f"out_{name}"
        antenna.run_cell(gds, out, runner)
        found[name] = out / "inv" / "inv_inv_antenna.lyrdb"
    text = found["long_wire"].read_text()
    start, end = text.index("  <item>"), text.index(" </items>")
    found["one_item"] = folder / "one_item.lyrdb"
    found["one_item"].write_text(text[:start] + text[start : text.index("</item>") + len("</item>\n")] + text[end:])
    found["garbled"] = folder / "garbled.lyrdb"
    found["garbled"].write_text(text[: text.index(NMOS_GATE) + 30])
    return found


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / "edited.lyrdb"
    path.write_text(text.replace(old, new))
    return path


# Reading reports
def test_report_with_no_item(reports):
    report = antenna.read_report(reports["clean"])
    assert report.top == "inv"
    assert len(report.rules) == RULES_IN_DECK
    assert report.items == []


def test_report_with_one_item(reports):
    report = antenna.read_report(reports["one_item"])
    assert [(item.rule, item.cell) for item in report.items] == [("Ant.b_Metal2", "inv")]
    assert (report.items[0].x, report.items[0].y) == pytest.approx((1.63, 4.17))


def test_report_of_the_long_wire(reports):
    # a gate that collects too much Metal2 breaks every cumulative ratio above Metal2 as well
    report = antenna.read_report(reports["long_wire"])
    assert [item.rule for item in report.items] == [
        f"Ant.b_{metal}" for metal in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
    ]


def test_long_wire_ratio_against_hand(reports):
    # The deck's own figure for the planted wire: 600 um x 1 um of Metal2 over the NMOS gate
    # of inv, 1.0 um x 0.6 um, is a ratio of 1000; the pin and the gate pad add a fraction.
    text = reports["long_wire"].read_text()
    ratio = float(re.search(r"\[#m2_ratio\] float: ([\d.]+)", text)[1])
    assert ratio == pytest.approx(600 * 1 / (1.0 * 0.6), rel=0.01)


def test_missing_report(tmp_path):
    with pytest.raises(InputError, match="no such report"):
        antenna.read_report(tmp_path / "absent.lyrdb")


def test_empty_report(tmp_path):
    path = tmp_path / "empty.lyrdb"
    path.write_text("")
    with pytest.raises(InputError, match="empty"):
        antenna.read_report(path)


def test_garbled_report(reports):
    with pytest.raises(InputError):
        antenna.read_report(reports["garbled"])


def test_report_without_items_section(tmp_path, reports):
    path = edited(tmp_path, reports["clean"], "<items>\n </items>", "")
    with pytest.raises(InputError, match="no <items>"):
        antenna.read_report(path)


def test_report_without_the_deck_rules(tmp_path, reports):
    path = edited(tmp_path, reports["clean"], "<name>Ant.a</name>", "<name>Other.a</name>")
    with pytest.raises(InputError, match="Ant.a"):
        antenna.read_report(path)


def test_item_without_shape(tmp_path, reports):
    path = edited(tmp_path, reports["one_item"], NMOS_GATE, "")
    with pytest.raises(InputError, match="without a shape"):
        antenna.read_report(path)


def test_item_of_an_unlisted_rule(tmp_path, reports):
    path = edited(tmp_path, reports["one_item"], "<category>'Ant.b_Metal2'</category>", "<category>'Ant.z'</category>")
    with pytest.raises(InputError, match="Ant.z"):
        antenna.read_report(path)


# The runner's exit codes, through a stand-in runner
@pytest.fixture
def fake(monkeypatch, tmp_path):
    monkeypatch.setattr(antenna.kit, "drc_runner", lambda kit_name=None: FAKE_RUNNER)
    gds = tmp_path / "inv.gds"
    gds.write_bytes(b"")

    def run(report, code):
        if report is None:
            monkeypatch.delenv("ANTENNA_FAKE_REPORT", raising=False)
        else:
            monkeypatch.setenv("ANTENNA_FAKE_REPORT", str(report))
        monkeypatch.setenv("ANTENNA_FAKE_EXIT", str(code))
        return antenna.main([str(gds), "--out", str(tmp_path / "out")])

    return run


def test_clean_run_passes(fake, reports):
    assert fake(reports["clean"], 0) == 0


def test_violation_fails_with_cell_rule_and_place(fake, reports, capsys):
    assert fake(reports["one_item"], 1) == 1
    assert "antenna: inv: Ant.b_Metal2 in cell inv at (1.630, 4.170) um" in capsys.readouterr().out


def test_violation_fails_whatever_the_runner_says(fake, reports):
    assert fake(reports["one_item"], 0) == 1


def test_runner_error_fails(fake, reports):
    assert fake(reports["clean"], 3) == 2


def test_runner_violation_without_item_fails(fake, reports):
    assert fake(reports["clean"], 1) == 2


def test_runner_without_report_fails(fake):
    assert fake(None, 0) == 2


def test_report_of_another_cell_fails(fake, tmp_path, reports):
    other = edited(tmp_path, reports["clean"], "<top-cell>inv</top-cell>", "<top-cell>nand2</top-cell>")
    assert fake(other, 0) == 2


def test_cell_without_gds_fails(fake, tmp_path, reports, capsys):
    (tmp_path / "inv.gds").unlink()
    assert fake(reports["clean"], 0) == 2
    assert "antenna: inv: NOT CHECKED" in capsys.readouterr().out


def test_runner_not_found(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    assert antenna.main([str(tmp_path / "inv.gds"), "--out", str(tmp_path / "out")]) == 2


def test_unknown_kit_fails(tmp_path):
    assert antenna.main([str(tmp_path / "inv.gds"), "--kit", "nokit", "--out", str(tmp_path / "out")]) == 2


# The step itself through the kit's runner, on inv as drawn and with the long wire
def test_kit_deck_on_inv(tmp_path, capsys):
    clean, wired = inv_layouts(tmp_path)
    assert antenna.main([str(clean), "--out", str(tmp_path / "out")]) == 0
    assert antenna.main([str(wired), "--out", str(tmp_path / "out")]) == 1
    assert "antenna: inv: Ant.b_Metal2" in capsys.readouterr().out
