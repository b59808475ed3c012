# Hand equations against ngspice at one point

import pytest

from conftest import ROOT
from manystage import netlist, sizing
from manystage.model import hand
from manystage.sim import ngspice


def test_unit_cap_and_ratio():
    assert hand.unit_cap(20, 20, "tt") == pytest.approx(603.2e-15)
    assert hand.unit_cap(20, 20, "ss") == pytest.approx(0.9 * 603.2e-15)
    assert hand.BOTTOM_PLATE_RATIO == pytest.approx(0.00777, rel=1e-2)


def test_stage_drop_matches_the_schematic_at_mos_ss():
    # the drop at mos_ss with cap_bcs, vin 3.3 V and 200 uA, hand against the stage bench
    data = sizing.load()
    expected = hand.stage(data, "ss")
    header = ngspice.header("ss", params={"vin": 3.3})
    cells = netlist.cell_text("doubler_stage", data, "sizing/pump2.json")
    found = ngspice.run((ROOT / "benches/stage.sp").read_text(), ROOT / "build/tests/stage_ss", cells, header)
    print(f"hand drop {expected.drop:.4f} V, ngspice drop {found['drop_v']:.4f} V")
    assert found["drop_v"] == pytest.approx(expected.drop, rel=0.15)
