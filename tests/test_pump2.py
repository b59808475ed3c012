# pump2: the top cell, its sizing, its hand figures and the measures of its benches

import re
import tomllib

import pytest

from conftest import CASES, ROOT
from manystage import cli, netlist, sizing, topology
from manystage.errors import InputError
from manystage.model import devices, hand
from manystage.measure import spice
from manystage.sim import ngspice
from manystage.size import pump

# pump2 on the merged netlist (architecture, CI and budgets)
MOS_LIMIT = 250


def netlist_mos(folder, name):
    """MOS of a cell counted through its instances, from the netlists written in folder."""
    found = {}
    for path in sorted(folder.glob("*.spice")):
        found.update(spice.subckts(path.read_text()))
    return len(spice.flatten(found, name).devices)


def loaded():
    return sizing.load(ROOT / "sizing" / "pump2.json")


@pytest.mark.xfail(strict=True, reason="listed miss manystage:budget:select_mos in signoff/pending")
def test_pump2_holds_at_most_250_mos():
    count = netlist_mos(ROOT / "cells", "pump2")
    print(f"pump2: {count} MOS, limit {MOS_LIMIT}")
    assert count <= MOS_LIMIT


def test_netlist_count_equals_the_topology():
    counted = netlist_mos(ROOT / "cells", "pump2")
    print(f"pump2: {counted} MOS in the netlists, {topology.mos_count('pump2')} in the topology")
    assert counted == topology.mos_count("pump2")


def test_count_just_past_the_limit_is_seen(tmp_path):
    # a top cell of one instance holding the limit passes; one device more in the top cell does not
    leaf = "".join(f"Xmn_{k} vss vss vss vss sg13_hv_nmos w=1u l=0.6u ng=1\n" for k in range(MOS_LIMIT))
    (tmp_path / "leaf.spice").write_text(f".subckt leaf vss\n{leaf}.ends leaf\n")
    extra = "Xmp_x vss vss vss vss sg13_hv_pmos w=1u l=0.5u ng=1\n"
    for body, verdict in (("", True), (extra, False)):
        (tmp_path / "top.spice").write_text(f".subckt top vss\n{body}xleaf vss leaf\n.ends top\n")
        count = netlist_mos(tmp_path, "top")
        print(f"top: {count} MOS")
        assert (count <= MOS_LIMIT) == verdict


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(InputError):
        netlist_mos(tmp_path, "pump2")
    (tmp_path / "pump2.spice").write_text("* no subcircuit here\n")
    with pytest.raises(InputError):
        netlist_mos(tmp_path, "pump2")


def test_instances_take_every_port_and_no_multiplier():
    cell = topology.cell("pump2")
    for instance in cell.instances:
        assert len(instance.nets) == len(topology.cell(instance.cell).ports), instance.name
    text = (ROOT / "cells" / "pump2.spice").read_text()
    assert text == netlist.cell_text("pump2", loaded(), "sizing/pump2.json")
    assert not re.search(r"\bm\s*=", text)
    # the nets that benches probe (architecture, Cells)
    nets = {net for instance in cell.instances for net in instance.nets}
    assert {"o1", "b1", "b2", "c1", "c2"} <= nets
    assert cell.ports == ("vin", "vss", "clk", "d1", "d2", "vout")


def test_each_bypass_switch_sits_on_its_stage():
    # drain and NWell on OUT_n, source on IN_n, gate on C_n (architecture, Circuit)
    cell = topology.cell("pump2")
    for n, (low, high) in enumerate((("vin", "o1"), ("o1", "vout")), start=1):
        switch = cell.device(f"mp_bypass{n}")
        assert (switch.model, switch.source, switch.drain, switch.body, switch.gate) == (topology.PMOS, low, high, high, f"c{n}")


def test_sizing_without_a_cell_of_an_instance_fails():
    data = loaded()
    del data["cells"]["clkgen"]
    with pytest.raises(InputError, match="clkgen"):
        sizing.check(data, "case")


def test_bypass_switch_is_the_narrowest_that_meets_its_share():
    data = loaded()
    point = hand.Point("ss")
    switch = pump.bypass(data, point)
    share = pump.BYPASS_SHARE * hand.stage(data, point).r_out
    ron = devices.ron(topology.PMOS, switch["w_um"], switch["l_um"], "ss")
    narrower = devices.ron(topology.PMOS, switch["w_um"] - 0.25, switch["l_um"], "ss")
    print(f"bypass {switch['w_um']} um: {ron:.1f} ohm against {share:.1f} ohm; 0.25 um less gives {narrower:.1f} ohm")
    assert switch["l_um"] == 0.5
    assert ron <= share < narrower
    assert data["cells"]["pump2"]["devices"]["mp_bypass1"] == switch


def test_bypass_switch_over_the_spdt_load_fails(monkeypatch):
    monkeypatch.setattr(pump, "BYPASS_GATE_MAX_F", 100e-15)
    with pytest.raises(InputError, match="fF"):
        pump.bypass(loaded(), hand.Point("ss"))


def test_output_capacitor_is_the_fewest_units_over_50_pf():
    unit = loaded()["unit_cap"]
    units = pump.output_units(unit)
    one = hand.unit_cap(unit["w_um"], unit["l_um"], "tt")
    print(f"{units} units of {one * 1e15:.1f} fF")
    assert (units - 1) * one < 50e-12 <= units * one
    # a 20 x 20 um unit of 603.2 fF needs 83
    assert units == 83


def test_hand_figures_of_each_code_by_hand():
    # code 00: VOUT = 3 VIN - 2 I Rout; code 11: VIN - I (R1 + R2); code 01: 2 VIN - I (Rout + R2)
    data = loaded()
    point = hand.Point("tt")
    stage = hand.stage(data, point)
    r_switch = devices.ron(topology.PMOS, 55.5, 0.5, "tt")
    modes = {mode.code: mode for mode in hand.pump2_modes(data, point)}
    assert modes["00"].vout == pytest.approx(9.9 - 2 * 200e-6 * stage.r_out)
    assert modes["11"].vout == pytest.approx(3.3 - 200e-6 * 2 * r_switch)
    assert modes["01"].vout == pytest.approx(6.6 - 200e-6 * (stage.r_out + r_switch))
    assert modes["10"].vout == modes["01"].vout
    # the ripple of 200 uA at 20 MHz on 83 units of 603.2 fF is 99.9 mV
    assert modes["00"].ripple == pytest.approx(200e-6 / (2 * 20e6 * 83 * 603.2e-15), rel=1e-3)
    assert modes["11"].ripple == 0
    # the input power of code 00, term by term
    p_in = 9.9 * 200e-6 + 2 * (stage.p_plate + stage.p_switching) + modes["00"].p_control
    assert modes["00"].eff == pytest.approx(100 * modes["00"].vout * 200e-6 / p_in)


def test_control_power_grows_with_the_running_clocks():
    # a running clkgen switches every net; an idle one only its clock input
    data = loaded()
    point = hand.Point("tt")
    powers = [hand.control_power(data, point, stages) for stages in (0, 1, 2)]
    print(f"control power at 0, 1, 2 stages: {[f'{p * 1e6:.1f} uW' for p in powers]}")
    assert powers[0] < powers[1] < powers[2]
    assert powers[2] - powers[1] == pytest.approx(powers[1] - powers[0])


def test_hand_figures_against_the_schematic():
    # The steady and efficiency benches at mos_tt on the schematic (pump2 datasheet, Hand figures).
    # A factor of 2 in Rout moves the drop 3 VIN - VOUT by 100 % or 50 %. The hand losses beyond
    # the ideal 3 VIN I leave out what the stage bench shows the stage's own hand figures miss, so
    # they are held to within a factor of 2 of the schematic's.
    record = tomllib.loads((CASES / "pump2_schematic_tt.toml").read_text())
    mode = {mode.code: mode for mode in hand.pump2_modes(loaded(), hand.Point("tt"))}["00"]
    drop_hand, drop_sim = 9.9 - mode.vout, 9.9 - record["vout_v"]
    ideal = 9.9 * 200e-6
    p_schematic = 100 * mode.vout * 200e-6 / mode.eff_schematic
    loss_hand, loss_sim = p_schematic - ideal, record["pin_mw"] * 1e-3 - ideal
    print(f"drop: hand {drop_hand:.3f} V, schematic {drop_sim:.3f} V; losses over 3 VIN I: hand "
          f"{loss_hand * 1e6:.0f} uW, schematic {loss_sim * 1e6:.0f} uW; efficiency without bottom plates: "
          f"hand {mode.eff_schematic:.1f} %, schematic {record['eff_pct']:.1f} %")
    assert drop_hand == pytest.approx(drop_sim, rel=0.2)
    assert 0.5 * loss_sim < loss_hand <= loss_sim
    assert mode.eff_schematic == pytest.approx(record["eff_pct"], abs=10)


# The benches' own measures, on a stand-in of sources in place of pump2


def bench(name, cell, tmp_path, step="10m"):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    deck = deck.replace(".include pump2_power_up.inc", f".include {ROOT / 'benches' / 'pump2_power_up.inc'}")
    cells = (CASES / cell).read_text().replace(".param step=10m", f".param step={step}")
    found = ngspice.run(deck, tmp_path / name, cells, ngspice.header("tt"))
    print(found)
    return found


def test_every_pump2_deck_powers_up_from_the_fixture():
    # design review DR-2: every pump2 bench starts from the power-up fixture, with no .ic
    config = tomllib.loads((ROOT / "signoff" / "pump2.toml").read_text())
    for entry in config["bench"]:
        text = (ROOT / entry["deck"]).read_text()
        assert re.search(r"(?m)^\.include pump2_power_up\.inc$", text), entry["deck"]
        assert not re.search(r"(?im)^\.ic\b|\buic\b", text), entry["deck"]
    fixture = (ROOT / "benches" / "pump2_power_up.inc").read_text()
    assert re.search(r"(?m)^Vin vin 0 pwl\(0 0 ", fixture)


def test_steady_bench_means():
    found = bench("steady", "pump2_sources.spice", ROOT / "build/tests/pump2")
    assert found["vout_v"] == pytest.approx(9.0, abs=1e-3)
    assert found["o1_v"] == pytest.approx(6.0, abs=1e-6)


@pytest.mark.parametrize("step", [10e-3, -10e-3])
def test_ripple_bench_on_a_known_imbalance(step):
    # the output is step/2 above 9 V while clk is high and step/2 under it while low, in both senses
    found = bench("ripple", "pump2_sources.spice", ROOT / "build/tests/pump2", f"{step:g}")
    assert found["ripple_mv"] == pytest.approx(abs(step) * 1e3, rel=0.01)
    # the 0.5 ns edges pass through the middle, so the means differ from step by under 5 %
    assert found["branch_imbalance_mv"] == pytest.approx(step * 1e3, rel=0.05)
    assert found["high_share"] == pytest.approx(0.5, abs=0.02)


def test_efficiency_bench_on_a_resistor():
    # 9 V x 200 uA = 1.8 mW out of 10.89 mW in from VIN; clk and D drive only source inputs
    found = bench("efficiency", "pump2_sources.spice", ROOT / "build/tests/pump2")
    assert found["pin_mw"] == pytest.approx(10.89, rel=1e-3)
    assert found["pout_mw"] == pytest.approx(1.8, rel=1e-3)
    assert found["eff_pct"] == pytest.approx(100 * 1.8 / 10.89, rel=1e-3)


def test_steady_bench_without_o1_fails():
    with pytest.raises(InputError):
        bench("steady", "pump2_no_o1.spice", ROOT / "build/tests/pump2")


def test_sim_names_the_pending_rows_of_a_bench_not_built(capsys):
    status = cli.main(["sim", "--bench", "select", "--corners", "mos_tt"])
    err = capsys.readouterr().err
    print(err)
    assert status == 2
    assert err.count("\n") == 1 and "Traceback" not in err
    assert "pump2:spec:settle_1to2" in err and "signoff/pending" in err
