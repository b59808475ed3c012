# MOS device data

import json

import pytest

from conftest import CASES, ROOT
from manystage.errors import InputError
from manystage.model import devices
from manystage.sim import ngspice

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# HV gate oxide over PWell, process specification section 2.16 (TGOX1PW)
TOX_HV_NMOS_M = 7.5e-9
EPS_OXIDE = 3.9 * 8.854e-12

DIVIDER = """MOS on-resistance in a divider
.param vtop=0.1
Vgn gn 0 {vdd}
Vtn tn 0 {vtop}
Rn tn dn 240
Xn dn gn 0 0 sg13_hv_nmos w=8u l=0.6u ng=4
Vgp gp 0 {-vdd}
Vtp tp 0 {-vtop}
Rp tp dp 240
Xp dp gp 0 0 sg13_hv_pmos w=24u l=0.5u ng=8
.control
set num_threads=1
op
let ron_n = 240*v(dn)/(0.1-v(dn))
let ron_p = 240*v(dp)/(-0.1-v(dp))
echo "ron_n_ohm = $&ron_n"
echo "ron_p_ohm = $&ron_p"
.endc
.end
"""


def committed():
    return json.loads(devices.DATA.read_text())


def written(tmp_path, data):
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data))
    return path


def test_committed_file_is_marked_generated():
    first = devices.DATA.read_text().splitlines()[0]
    print(first)
    assert "generated" in first and devices.COMMAND in first


def test_committed_file_matches_a_fresh_sweep_at_mos_tt():
    _, fresh = devices.sweep("tt", ROOT / "build/tests/devices_tt")
    stored = committed()["models"]
    for model, found in fresh.items():
        assert found["l_um"] == stored[model]["l_um"]
        for key in ("ron_ohm_um", "gate_ff_per_um", "vt_v"):
            for length, new, old in zip(found["l_um"], found[key], stored[model][key]["tt"]):
                print(f"{model} {key} at {length} um: fresh {new}, committed {old}")
                assert new == pytest.approx(old, rel=0.01)
        for key in devices.PER_MODEL:
            print(f"{model} {key}: fresh {found[key]}, committed {stored[model][key]['tt']}")
            assert found[key] == pytest.approx(stored[model][key]["tt"], rel=0.01)


def test_ron_scales_as_one_over_width():
    for model, length in ((NMOS, 0.6), (PMOS, 0.5)):
        narrow = devices.ron(model, 2.0, length, "ss")
        wide = devices.ron(model, 8.0, length, "ss")
        print(f"{model}: {narrow:.1f} ohm at 2 um, {wide:.1f} ohm at 8 um")
        assert narrow == pytest.approx(4 * wide)


def test_swept_lengths_return_the_swept_values():
    data = committed()["models"]
    for model, entry in data.items():
        for process in devices.PROCESSES:
            for index, length in enumerate(entry["l_um"]):
                assert devices.ron(model, 1.0, length, process) == pytest.approx(entry["ron_ohm_um"][process][index])
                assert devices.gate_cap(model, 1.0, length, process) == pytest.approx(entry["gate_ff_per_um"][process][index] * 1e-15)
                assert devices.threshold(model, length, process) == pytest.approx(entry["vt_v"][process][index])
            assert devices.drain_cap(model, 1.0, process) == pytest.approx(entry["drain_ff_per_um"][process] * 1e-15)
            assert devices.swing(model, process) == pytest.approx(entry["swing_mv_per_dec"][process] * 1e-3)
            assert devices.body_effect(model, process) == pytest.approx(entry["gamma_sqrt_v"][process])
        print(f"{model}: {len(entry['l_um'])} lengths at {len(devices.PROCESSES)} corners")


def test_a_length_between_two_sweeps_is_interpolated():
    entry = committed()["models"][NMOS]
    low, high = entry["l_um"][0], entry["l_um"][1]
    middle = devices.ron(NMOS, 1.0, (low + high) / 2, "tt")
    expected = (entry["ron_ohm_um"]["tt"][0] + entry["ron_ohm_um"]["tt"][1]) / 2
    print(f"Ron*W at {(low + high) / 2:g} um: {middle:.1f}, expected {expected:.1f}")
    assert middle == pytest.approx(expected)


def test_ron_matches_a_divider():
    found = ngspice.run(DIVIDER, ROOT / "build/tests/devices_divider", header_text=ngspice.header("tt"))
    for model, width, length, name in ((NMOS, 8.0, 0.6, "ron_n_ohm"), (PMOS, 24.0, 0.5, "ron_p_ohm")):
        table = devices.ron(model, width, length, "tt")
        print(f"{model}: table {table:.1f} ohm, divider {found[name]:.1f} ohm")
        assert found[name] == pytest.approx(table, rel=0.1)


def test_gate_cap_matches_the_oxide():
    oxide = EPS_OXIDE / TOX_HV_NMOS_M * 8e-6 * 0.6e-6
    table = devices.gate_cap(NMOS, 8.0, 0.6, "tt")
    print(f"gate of 8 / 0.6 um: table {table * 1e15:.2f} fF, oxide {oxide * 1e15:.2f} fF")
    assert table == pytest.approx(oxide, rel=0.25)


def test_swing_lies_over_the_ideal():
    # kT/q ln 10 at 27 C
    ideal = 1.380649e-23 * 300.15 / 1.602177e-19 * 2.302585
    for model in (NMOS, PMOS):
        for process in devices.PROCESSES:
            swing = devices.swing(model, process)
            print(f"{model} {process}: {swing * 1e3:.1f} mV/dec, ideal {ideal * 1e3:.1f}")
            assert ideal < swing < 2 * ideal


def test_body_bias_raises_the_threshold():
    bias = devices.condition("body_bias_v")
    surface = devices.condition("surface_potential_v")
    for model, length in ((NMOS, 0.6), (PMOS, 0.5)):
        plain = devices.threshold(model, length, "tt")
        raised = plain + devices.body_effect(model, "tt") * ((surface + bias) ** 0.5 - surface**0.5)
        print(f"{model}: Vt {plain:.3f} V, {raised:.3f} V with the body {bias} V back")
        assert plain < raised < plain + bias


@pytest.mark.parametrize("call, message", [
    (lambda: devices.ron("sg13_lv_nmos", 1.0, 0.6, "tt"), "no device data for model"),
    (lambda: devices.ron(NMOS, 1.0, 0.6, "sf"), "unknown process corner"),
    (lambda: devices.ron(NMOS, 1.0, 0.599, "tt"), "outside the swept range"),
    (lambda: devices.gate_cap(PMOS, 1.0, 0.499, "tt"), "outside the swept range"),
    (lambda: devices.threshold(NMOS, 10.01, "tt"), "outside the swept range"),
    (lambda: devices.ron(NMOS, 1.0, 10.01, "tt"), "outside the swept range"),
    (lambda: devices.ron(NMOS, 0.0, 0.6, "tt"), "not a positive number"),
    (lambda: devices.drain_cap(PMOS, -1.0, "tt"), "not a positive number"),
    (lambda: devices.ron(NMOS, 1.0, "0.6u", "tt"), "not a positive number"),
], ids=["model", "process", "nmos_short", "pmos_short", "threshold_long", "nmos_long", "zero_width", "negative_width",
        "text_length"])
def test_bad_arguments_fail(call, message):
    with pytest.raises(InputError, match=message) as error:
        call()
    print(error.value)


def test_the_rated_and_longest_lengths_pass():
    for model, length in ((NMOS, 0.6), (PMOS, 0.5), (NMOS, 10.0), (PMOS, 10.0)):
        value = devices.ron(model, 1.0, length, "tt")
        print(f"{model} at {length} um: {value:.0f} ohm um")
        assert value > 0


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="No such file") as error:
        devices.ron(NMOS, 1.0, 0.6, "tt", path=tmp_path / "none.json")
    print(error.value)


def test_a_garbled_file_fails():
    with pytest.raises(InputError, match="not JSON") as error:
        devices.ron(NMOS, 1.0, 0.6, "tt", path=CASES / "devices_garbled.json")
    print(error.value)


def short_list(data):
    data["models"][NMOS]["ron_ohm_um"]["ss"].pop()


def negative(data):
    data["models"][PMOS]["gate_ff_per_um"]["tt"][1] = -2.0


def falling(data):
    lengths = data["models"][NMOS]["l_um"]
    lengths[0], lengths[1] = lengths[1], lengths[0]


def no_corner(data):
    del data["models"][PMOS]["drain_ff_per_um"]["ff"]


def no_model(data):
    del data["models"][PMOS]


def no_threshold(data):
    del data["models"][NMOS]["vt_v"]


def zero_swing(data):
    data["models"][PMOS]["swing_mv_per_dec"]["ss"] = 0.0


def no_surface_potential(data):
    del data["conditions"]["surface_potential_v"]


@pytest.mark.parametrize("damage, message", [
    (short_list, "one value per length"),
    (negative, "not a positive number"),
    (falling, "do not rise"),
    (no_corner, "no ff entry"),
    (no_model, "no entry for sg13_hv_pmos"),
    (no_threshold, "sg13_hv_nmos has no vt_v table"),
    (zero_swing, "swing_mv_per_dec ss: 0.0 is not a positive number"),
    (no_surface_potential, "the conditions have no surface_potential_v"),
])
def test_a_damaged_file_fails(tmp_path, damage, message):
    data = committed()
    damage(data)
    with pytest.raises(InputError, match=message) as error:
        devices.load(written(tmp_path, data))
    print(error.value)
