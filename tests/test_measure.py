# Terminal-voltage measure

import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from manystage.errors import InputError
from manystage.measure import raw, spice, terminals
from manystage.measure.__main__ import windows_from_log
from manystage.sim import ngspice

TIME = np.linspace(0.0, 1e-6, 101)


def device(name, drain, gate, source, body):
    return spice.Device(name, "sg13_hv_nmos", drain, gate, source, body)


def flat(volts):
    return np.full(len(TIME), volts)


def test_worst_pick_in_both_orders():
    waves = {"a": flat(3.4), "b": flat(0.0), "c": flat(3.5), "d": flat(0.0)}
    first = device("M1", "a", "b", "b", "b")
    second = device("M2", "c", "d", "d", "d")
    for order in ([first, second], [second, first]):
        worst = terminals.worst_terminal(order, waves, TIME, [(0.0, 1e-6)])
        print(f"order {[mos.name for mos in order]}: {worst}")
        assert worst.device == "M2"
        assert worst.volts == pytest.approx(3.5)


@pytest.mark.parametrize("drain, gate, source, body, pair", [
    (1.0, 3.0, 0.0, 0.5, "Vgs"),
    (0.0, 3.0, 1.0, 0.5, "Vgd"),
    (3.0, 1.0, 0.0, 1.5, "Vds"),
    (1.0, 3.0, 1.0, 0.0, "Vgb"),
    (3.0, 1.0, 1.5, 0.0, "Vdb"),
    (1.5, 1.0, 3.0, 0.0, "Vsb"),
])
def test_each_pair_is_named(drain, gate, source, body, pair):
    waves = {"d": flat(drain), "g": flat(gate), "s": flat(source), "b": flat(body)}
    worst = terminals.worst_terminal([device("M1", "d", "g", "s", "b")], waves, TIME, [(0.0, 1e-6)])
    print(f"d {drain} g {gate} s {source} b {body}: {worst.pair} {worst.volts}")
    assert worst.pair == pair
    assert worst.volts == pytest.approx(3.0)


def test_peak_outside_the_window_is_ignored():
    gate = flat(1.0)
    gate[10] = 9.0
    waves = {"d": flat(0.0), "g": gate, "s": flat(0.0), "b": flat(0.0)}
    worst = terminals.worst_terminal([device("M1", "d", "g", "s", "b")], waves, TIME, [(0.5e-6, 1e-6)])
    assert worst.volts == pytest.approx(1.0)
    inside = terminals.worst_terminal([device("M1", "d", "g", "s", "b")], waves, TIME, [(0.0, 1e-6)])
    assert inside.volts == pytest.approx(9.0)


def test_missing_net_fails():
    with pytest.raises(InputError, match="net x is not in the waveforms"):
        terminals.worst_terminal([device("M1", "x", "0", "0", "0")], {}, TIME, [(0.0, 1e-6)])


def test_empty_or_missing_window_fails():
    waves = {"d": flat(1.0)}
    mos = device("M1", "d", "0", "0", "0")
    with pytest.raises(InputError, match="no measurement window"):
        terminals.worst_terminal([mos], waves, TIME, [])
    with pytest.raises(InputError, match="holds no time point"):
        terminals.worst_terminal([mos], waves, TIME, [(2e-6, 3e-6)])
    with pytest.raises(InputError, match="names no 'window"):
        windows_from_log("vout_v = 1\n")


def test_not_finite_fails():
    waves = {"d": flat(np.nan)}
    with pytest.raises(InputError, match="not finite"):
        terminals.worst_terminal([device("M1", "d", "0", "0", "0")], waves, TIME, [(0.0, 1e-6)])


def test_netlist_with_continuations_and_m_lines():
    text = """* cells
.subckt top a b vss
XM1 a b
+ vss vss sg13_hv_nmos w=1u l=0.6u
M2 b a vss vss sg13_hv_pmos w=1u l=0.5u
R1 a b 1k
.ends top
"""
    devices = spice.mos_devices(spice.subckts(text)["top"])
    assert [(mos.name, mos.drain, mos.body) for mos in devices] == [("XM1", "a", "vss"), ("M2", "b", "vss")]


def test_garbled_netlist_fails():
    with pytest.raises(InputError, match="has no .ends"):
        spice.subckts(".subckt top a b\nXM1 a b a a sg13_hv_nmos\n")
    with pytest.raises(InputError, match="has 3 nets"):
        spice.mos_devices(spice.subckts(".subckt top a b\nXM1 a b a sg13_hv_nmos\n.ends\n")["top"])


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: nothing\nNo. Variables: 2\n\x00\x01")
    with pytest.raises(InputError, match="bad.raw"):
        raw.read(path)
    with pytest.raises(InputError, match="no raw file"):
        raw.read(tmp_path / "none.raw")


def test_one_kit_nmos_against_hand_values(tmp_path):
    # drain 3.0 V and body -0.5 V make |Vdb| = 3.5 V the largest of the six pairs
    run_dir = tmp_path / "one_nmos"
    ngspice.run((CASES / "one_nmos.sp").read_text(), run_dir, (CASES / "one_nmos.spice").read_text())
    result = subprocess.run(
        [sys.executable, "-m", "manystage.measure", "vterm", "--cell", "probe", "--raw", "probe.raw",
         "--dir", str(run_dir), "--netlist", str(run_dir / "cells.spice")],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "worst device XM1 |Vdb| 3.5000 V" in result.stdout
    assert spice.figures(result.stdout)["vterm_max_v"] == pytest.approx(3.5, abs=1e-6)


def test_post_without_raw_fails(tmp_path):
    (tmp_path / "run.sp").write_text("t\nxdut d g 0 b probe\n")
    (tmp_path / "run.log").write_text("window 0 1e-6\n")
    (tmp_path / "cells.spice").write_text((CASES / "one_nmos.spice").read_text())
    result = subprocess.run(
        [sys.executable, "-m", "manystage.measure", "vterm", "--cell", "probe", "--raw", "probe.raw",
         "--dir", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 2
    assert "no raw file" in result.stderr
