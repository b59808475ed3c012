# Sizing command, optimiser and its constraints

import json
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT
from manystage import sizing, spec, units
from manystage.errors import InputError
from manystage.model import hand
from manystage.size import command, compare, optimise

GOAL = optimise.targets(3.3, 200e-6, 20e6)


def run_size(tmp_path, *words, env=None):
    out = ["--out", str(tmp_path / "pump2.json"), "--report", str(tmp_path / "report.md"),
           "--cells", str(tmp_path / "cells")]
    return subprocess.run([sys.executable, "-m", "manystage.cli", *words, "size", *out], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=False)


@pytest.mark.parametrize("words, says", [
    (["--iload", "200x"], "--iload: not a value: '200x'"),
    (["--iload", "0"], "--iload: must be positive"),
    (["--iload=-200u"], "--iload: must be positive"),
    (["--fclk", "0"], "--fclk: must be positive"),
    (["--fclk=-20M"], "--fclk: must be positive"),
    (["--vin", "3.3.3"], "--vin: not a value"),
    (["--stages", "0"], "--stages: must be 1 or more"),
    (["--stages", "two"], "--stages: not a whole number"),
    (["--stages", "3"], "the third stage is a later release"),
])
def test_bad_input_writes_nothing(tmp_path, words, says):
    result = subprocess.run([sys.executable, "-m", "manystage.cli", "size", *words, "--out", str(tmp_path / "p.json"),
                             "--report", str(tmp_path / "r.md"), "--cells", str(tmp_path / "cells")],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    print(f"{' '.join(words)}: {result.stderr.strip()}")
    assert result.returncode == 2
    assert says in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


def test_wrong_kit_is_refused(tmp_path):
    result = run_size(tmp_path, "--kit", "nokit")
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "kit nokit: not found" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(InputError, match="doubler_stage.limits.toml"):
        spec.load("doubler_stage", tmp_path)


def test_garbled_limits_file_is_refused(tmp_path):
    (tmp_path / "doubler_stage.toml").write_text("[[spec]\nname = 'x'\n")
    with pytest.raises(InputError, match="doubler_stage.toml"):
        spec.load("doubler_stage", tmp_path)


def test_row_without_a_figure_is_refused(tmp_path):
    (tmp_path / "doubler_stage.toml").write_text("[[spec]]\nname = 'stage_drop'\nmax = 0.85\n")
    with pytest.raises(InputError, match="spec row stage_drop has no figure"):
        spec.load("doubler_stage", tmp_path)


def test_row_without_a_bound_is_refused():
    with pytest.raises(InputError, match="stage_drop has no min"):
        spec.bound("doubler_stage", "stage_drop", "min")


def test_targets_carry_the_margins():
    print(GOAL)
    assert GOAL.drop_max == pytest.approx(0.85 - optimise.DROP_MARGIN_V)
    assert GOAL.eff_min == pytest.approx(63 + optimise.EFFICIENCY_MARGIN_PCT)
    assert GOAL.vterm_max == pytest.approx(3.63 - optimise.VTERM_MARGIN_V)
    assert GOAL.vins == (3.3, 6.6)


@pytest.mark.parametrize("text, value", [("200u", 2e-4), ("20M", 2e7), ("1meg", 1e6), ("3.3", 3.3), ("5e-3", 5e-3)])
def test_values_parse(text, value):
    assert units.parse(text, "here") == value


@pytest.mark.parametrize("text", ["", "200x", "u", "1e400", "3.3V"])
def test_garbled_values_fail(text):
    with pytest.raises(InputError, match="here"):
        units.parse(text, "here")


def test_committed_sizing_meets_every_target():
    data = sizing.load()
    margins = optimise.slack(data, GOAL)
    print(dict(zip(optimise.CONSTRAINTS, margins)))
    assert (margins >= 0).all()


def test_each_constraint_fails_just_past_its_target():
    data = sizing.load()
    margins = optimise.slack(data, GOAL)
    tighter = replace(GOAL, drop_max=GOAL.drop_max - margins[0] - 1e-4,
                      vterm_max=GOAL.vterm_max - margins[1] - 1e-4, eff_min=GOAL.eff_min + margins[2] + 1e-3)
    moved = optimise.slack(data, tighter)
    print(dict(zip(optimise.CONSTRAINTS, moved)))
    assert (moved[:3] < 0).all()
    assert moved[3] == pytest.approx(margins[3])


def test_worst_input_is_taken_in_both_orders():
    data = sizing.load()
    forward = optimise.slack(data, GOAL)
    backward = optimise.slack(data, replace(GOAL, vins=tuple(reversed(GOAL.vins))))
    print(forward, backward)
    assert np.allclose(forward, backward)
    # the efficiency is lower at the lower input, so that one must set the slack
    low, high = optimise.figures(data, GOAL)
    assert low.eff < high.eff
    assert forward[2] == pytest.approx(low.eff - GOAL.eff_min)


def test_search_that_cannot_succeed_fails():
    impossible = replace(GOAL, vterm_max=3.3)
    with pytest.raises(InputError, match="no sizing meets .*overstress_vterm"):
        optimise.search(impossible)


def test_lengths_never_below_the_floor():
    data = sizing.load()
    for name, entry in data["cells"]["doubler_stage"]["devices"].items():
        floor = 0.6 if name.startswith("mn") else 0.5
        assert entry["l_um"] >= floor


def test_committed_sizing_is_generated():
    data = sizing.load()
    print(data["generated"])
    assert data["generated"].startswith("by manystage size ")
    report = (ROOT / "sizing/report.md").read_text()
    assert report.startswith("<!-- Generated by manystage size ")


def test_recorded_ngspice_run_belongs_to_the_committed_sizing():
    recorded = compare.load(ROOT / command.COMPARE_PATH, command.stage_digest(sizing.load()))
    assert recorded is not None, "sizing/ngspice_ss.json is stale: run manystage size --compare"
    assert "No stage bench run" not in (ROOT / "sizing/report.md").read_text()


def test_stage_digest_ignores_the_other_cells():
    data = sizing.load()
    other = json.loads(json.dumps(data))
    other["cells"]["clkgen"]["devices"]["mn_ph1_a"]["w_um"] += 1
    changed = json.loads(json.dumps(data))
    changed["cells"]["doubler_stage"]["devices"]["mn_a"]["w_um"] += 1
    print("stage digest", command.stage_digest(data)[:12])
    assert command.stage_digest(other) == command.stage_digest(data)
    assert command.stage_digest(changed) != command.stage_digest(data)


def test_stale_or_garbled_record_is_not_taken(tmp_path):
    path = tmp_path / "ngspice_ss.json"
    path.write_text(json.dumps({"sizing_sha256": "0" * 64, "drop_v": 1, "eff_pct": 1, "vterm_max_v": 1}))
    assert compare.load(path, "1" * 64) is None
    path.write_text("{ not json")
    with pytest.raises(InputError, match="ngspice_ss.json:1"):
        compare.load(path, "1" * 64)
    path.write_text(json.dumps({"sizing_sha256": "1" * 64, "drop_v": 1}))
    with pytest.raises(InputError, match="no eff_pct"):
        compare.load(path, "1" * 64)


def test_hand_figures_against_the_recorded_ngspice_run():
    # the schematic has no bottom plates, so its efficiency stands beside the hand figure without them
    data = sizing.load()
    recorded = json.loads((ROOT / command.COMPARE_PATH).read_text())
    stage = hand.stage(data, hand.Point("ss", recorded["vin"]))
    print(f"drop {stage.drop:.3f} against {recorded['drop_v']:.3f} V, efficiency {stage.eff_schematic:.1f} against "
          f"{recorded['eff_pct']:.1f} %, bound {stage.vterm:.3f} against {recorded['vterm_max_v']:.3f} V")
    assert recorded["drop_v"] == pytest.approx(stage.drop, rel=0.2)
    assert recorded["eff_pct"] == pytest.approx(stage.eff_schematic, abs=8)
    assert 3.3 < recorded["vterm_max_v"] <= stage.vterm + 0.05


def test_sizing_the_layout_cannot_draw_is_refused(monkeypatch):
    # a boost driver whose last inverter has one finger on each device cannot bring its
    # output up clear of its gate column
    data = sizing.load()
    devices = data["cells"]["doubler_stage"]["devices"]
    for name in ("mn_d3b", "mp_d3b", "mn_d4b", "mp_d4b"):
        devices[name] = dict(devices[name], w_um=0.75, ng=1)
    monkeypatch.setattr(optimise, "search", lambda goal: (data, np.zeros(len(optimise.CONSTRAINTS)), 1))
    from manystage import cli
    with pytest.raises(InputError, match="the layout cannot draw the sizing of doubler_stage: b3"):
        command.run(cli.parser().parse_args(["size", "--out", "/nonexistent/pump2.json"]))


def test_unit_counts_fill_whole_abba_groups():
    print(optimise.PUMP_UNITS[:6], optimise.BOOST_UNITS[:4])
    assert 31 not in optimise.PUMP_UNITS and 32 in optimise.PUMP_UNITS
    assert 1 not in optimise.BOOST_UNITS and optimise.BOOST_UNITS[0] == 2


def test_report_serves_one_and_two_stages():
    from manystage.size import report
    data = sizing.load()
    margins = optimise.slack(data, GOAL)
    modes = {mode.code: mode for mode in hand.pump2_modes(data, GOAL.point)}
    for stages in (1, 2):
        text = report.render(data, GOAL, margins, stages, None, "manystage size")
        print(f"{stages} stage(s): code 00 at {modes['00'].vout:.3f} V")
        assert f"(this report: {stages})" in text
        assert f"| mos_ss | 00 | 2 | {modes['00'].vout:.3f} V |" in text
        assert f"| mos_ss | 01 | 1 | {modes['01'].vout:.3f} V |" in text
        assert "No stage bench run on this sizing is recorded" in text


