# SPDT hand equations against a second simulation

import copy
import json
from functools import lru_cache

import pytest

from conftest import CASES, ROOT
from manystage import sizing
from manystage.errors import InputError
from manystage.model import devices, hand, spdt
from manystage.sim import ngspice

PROCESS = "ff"
TOLERANCE = 0.3
DECK = CASES / "spdt_hand.sp"


def sized():
    return sizing.load(ROOT / sizing.DEFAULT_PATH)


def deck_params(data):
    """Sizes of the sizing file as the deck's parameters."""
    cell = data["cells"]["spdt"]
    params = {"w_cap": f"{data['unit_cap']['w_um']:g}u", "l_cap": f"{data['unit_cap']['l_um']:g}u"}
    for name, entry in cell["devices"].items():
        params[f"w_{name}"] = f"{entry['w_um']:g}u"
        params[f"l_{name}"] = f"{entry['l_um']:g}u"
        params[f"ng_{name}"] = entry["ng"]
    return params


@lru_cache(maxsize=1)
def simulated():
    data = sized()
    assert all(bank["units"] == 1 for bank in data["cells"]["spdt"]["banks"].values()), "the deck draws one unit cap a bank"
    print(f"running {DECK.relative_to(ROOT)} at mos_{PROCESS}")
    header = ngspice.header(PROCESS, params=deck_params(data))
    cells = (ROOT / "cells/spdt.spice").read_text()
    return ngspice.run(DECK.read_text(), ROOT / "build/tests/spdt_hand", cells, header)


@lru_cache(maxsize=1)
def figured():
    return spdt.figures(sized(), PROCESS)


COMPARED = [
    ("string current at 3.3 V (nA)", lambda f: f.string * 1e9, lambda s: s["string_na"]),
    ("depth of the trip under V_H (V)", lambda f: f.depth, lambda s: s["trip_depth_v"]),
    ("shortfall of the kick on h (V)", lambda f: spdt.VDD - f.kick_h, lambda s: spdt.VDD - s["kick_h_v"]),
    ("shortfall of the kick on x (V)", lambda f: spdt.VDD - f.kick_x, lambda s: spdt.VDD - s["kick_x_v"]),
    ("h from V_H to the trip (ns)", lambda f: f.follow.t_h * 1e9, lambda s: s["h_to_trip_ns"]),
    ("follow of the domino (ns)", lambda f: f.follow.total * 1e9, lambda s: s["follow_ns"]),
]


@pytest.mark.parametrize("what, by_hand, by_simulation", COMPARED, ids=[row[0].split(" (")[0] for row in COMPARED])
def test_hand_figure_matches_the_simulation(what, by_hand, by_simulation):
    hand_value = by_hand(figured())
    simulation = by_simulation(simulated())
    print(f"{what} at mos_{PROCESS}: hand {hand_value:.4g}, simulation {simulation:.4g}, "
          f"ratio {hand_value / simulation:.2f}")
    assert hand_value == pytest.approx(simulation, rel=TOLERANCE)


def test_kick_by_arithmetic():
    data = sized()
    cell = spdt.corner(data, "tt")
    entry = data["cells"]["spdt"]["devices"]

    # gates of mp_x, mn_x and mn_s1 on h, and the drains of mp_h, mn_h and mn_s1
    gates = sum(devices.gate_cap(f"sg13_hv_{name[1]}mos", entry[name]["w_um"], entry[name]["l_um"], "tt")
                for name in ("mp_x", "mn_x", "mn_s1"))
    drains = sum(devices.drain_cap(f"sg13_hv_{name[1]}mos", entry[name]["w_um"], "tt")
                 for name in ("mp_h", "mn_h", "mn_s1"))
    c = hand.unit_cap(20, 20, "tt")
    print(f"h: {c * 1e15:.1f} fF coupling, {(gates + drains) * 1e15:.2f} fF parasitic")
    assert cell.parasitic["h"] == pytest.approx(gates + drains)
    assert spdt.kick(cell, "h") == pytest.approx(3.3 * c / (c + gates + drains))


def test_trip_carries_equal_currents():
    cell = spdt.corner(sized(), "tt")
    trip = spdt.trip(cell)
    n, p = cell.devices["mn_x"], cell.devices["mp_x"]
    down = n.beta / 2 * (trip - 3.3 - n.vt) ** 2
    up = p.beta / 2 * (9.9 - trip - p.vt) ** 2
    print(f"trip at {trip:.3f} V: mn_x {down * 1e6:.2f} uA, mp_x {up * 1e6:.2f} uA")
    assert down == pytest.approx(up)


def test_every_corner_has_figures():
    for process in devices.PROCESSES:
        row = spdt.figures(sized(), process)
        print(f"{process}: kick h {row.kick_h:.3f} V, trip {row.trip:.3f} V, string {row.string * 1e9:.1f} nA, "
              f"follow {row.follow.total * 1e9:.1f} ns")
        assert 0 < row.kick_h < 3.3 and 0 < row.kick_x < 3.3
        assert 3.3 < row.trip < 9.9
        assert row.follow.total > row.follow.t_h > 0


def test_the_smallest_coupling_capacitance_passes():
    assert spdt.charge_share(3.3, 1e-18, 0.0) == pytest.approx(3.3)
    assert spdt.charge_share(3.3, 1e-15, 1e-15) == pytest.approx(1.65)


def test_a_span_just_over_both_thresholds_trips():
    cell = spdt.corner(sized(), "tt")
    floor = cell.devices["mn_x"].vt + cell.devices["mp_x"].vt
    trip = spdt.trip(cell, 3.3, 3.3 + floor + 0.01)
    print(f"span {floor + 0.01:.3f} V: trip at {trip:.3f} V")
    assert 3.3 < trip < 3.3 + floor + 0.01


def test_a_span_just_under_both_thresholds_fails():
    cell = spdt.corner(sized(), "tt")
    floor = cell.devices["mn_x"].vt + cell.devices["mp_x"].vt
    with pytest.raises(InputError, match="no trip point") as error:
        spdt.trip(cell, 3.3, 3.3 + floor - 0.01)
    print(error.value)


def stronger_mp_h():
    data = copy.deepcopy(sized())
    data["cells"]["spdt"]["devices"]["mp_h"].update(w_um=20.0, l_um=0.5)
    return spdt.corner(data, "tt")


@pytest.mark.parametrize("call, message", [
    (lambda: spdt.charge_share(3.3, 0.0, 40e-15), "coupling capacitance: 0.0 is not a positive number"),
    (lambda: spdt.charge_share(3.3, 600e-15, -1e-18), "parasitic capacitance"),
    (lambda: spdt.charge_share(0.0, 600e-15, 40e-15), "kick supply"),
    (lambda: spdt.kick(spdt.corner(sized(), "tt"), "q"), "no coupling capacitor on q"),
    (lambda: spdt.string_current(spdt.corner(sized(), "tt"), 0.0), "string span: 0.0 is not a positive number"),
    (lambda: spdt.follow(stronger_mp_h()), "mp_h holds h"),
    (lambda: spdt.corner(sized(), "sf"), "unknown process corner"),
], ids=["zero_coupling", "negative_parasitic", "zero_supply", "no_bank", "zero_span", "mp_h_holds", "corner"])
def test_bad_input_fails(call, message):
    with pytest.raises(InputError, match=message) as error:
        call()
    print(error.value)


def test_a_missing_device_file_fails(tmp_path):
    with pytest.raises(InputError, match="No such file") as error:
        spdt.corner(sized(), "tt", path=tmp_path / "none.json")
    print(error.value)


def test_a_garbled_device_file_fails():
    with pytest.raises(InputError, match="not JSON") as error:
        spdt.corner(sized(), "tt", path=CASES / "devices_garbled.json")
    print(error.value)


def test_device_data_without_thresholds_fails(tmp_path):
    data = json.loads(devices.DATA.read_text())
    del data["models"]["sg13_hv_nmos"]["vt_v"]
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data))
    with pytest.raises(InputError, match="sg13_hv_nmos has no vt_v table") as error:
        spdt.corner(sized(), "tt", path=path)
    print(error.value)
