# Hand equations against hand arithmetic

import math

import pytest

from manystage import sizing
from manystage.model import devices, hand


def test_unit_cap():
    assert hand.unit_cap(20, 20, "tt") == pytest.approx(603.2e-15)
    assert hand.unit_cap(20, 20, "ss") == pytest.approx(0.9 * 603.2e-15)


def test_stage_equations_by_arithmetic():
    data = sizing.load()
    point = hand.Point("ss", 3.3, 3.3, 200e-6, 20e6, 50e-12)
    stage = hand.stage(data, point)
    print(stage)
    units = data["cells"]["doubler_stage"]["banks"]["cp1"]["units"]
    c_pump = units * hand.unit_cap(20, 20, "ss")
    assert stage.c_pump == pytest.approx(c_pump)
    assert stage.r_ssl == pytest.approx(1 / (2 * 20e6 * c_pump))
    assert stage.r_out == pytest.approx((stage.r_ssl**2 + stage.r_fsl**2) ** 0.5)
    assert stage.drop == pytest.approx(200e-6 * stage.r_out)
    assert stage.droop == pytest.approx(200e-6 / (2 * 20e6 * c_pump))
    parts = data["cells"]["doubler_stage"]["devices"]
    r_charge = sum(devices.ron(f"sg13_hv_{name[1]}mos", parts[name]["w_um"], parts[name]["l_um"], "ss")
                   for name in ("mn_a", "mn_d1b"))
    unfilled = math.exp(-1 / (2 * 20e6 * r_charge * c_pump))
    assert stage.residual == pytest.approx(stage.droop * unfilled / (1 - unfilled))
    assert stage.vterm == pytest.approx(3.3 + stage.droop + stage.residual)
    assert stage.ripple == pytest.approx(0.1)
    assert stage.p_ideal == pytest.approx(6.6 * 200e-6)
    assert stage.eff == pytest.approx(100 * (6.6 - stage.drop) * 200e-6 / stage.p_in)
    assert stage.eff < stage.eff_schematic


def test_more_current_means_more_drop_and_droop():
    data = sizing.load()
    light = hand.stage(data, hand.Point(iload=100e-6))
    heavy = hand.stage(data, hand.Point(iload=200e-6))
    assert heavy.drop == pytest.approx(2 * light.drop)
    assert heavy.droop == pytest.approx(2 * light.droop)
