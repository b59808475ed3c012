# Terminal-voltage measure

import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from manystage.errors import InputError
from manystage.measure import nets, raw, spice, terminals
from manystage.measure.__main__ import SAVE_LIMIT, main, windows_from_log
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
    devices = spice.flatten(spice.subckts(text), "top").devices
    assert [(mos.name, mos.drain, mos.body) for mos in devices] == [("XM1", "a", "vss"), ("M2", "b", "vss")]


def test_garbled_netlist_fails():
    with pytest.raises(InputError, match="has no .ends"):
        spice.subckts(".subckt top a b\nXM1 a b a a sg13_hv_nmos\n")
    with pytest.raises(InputError, match="has 3 nets"):
        spice.flatten(spice.subckts(".subckt top a b\nXM1 a b a sg13_hv_nmos\n.ends\n"), "top")


NESTED = """* cells
.subckt inner a b
XM1 a b n1 n1 sg13_hv_nmos w=1u l=0.6u
R1 n1 0 1k
.ends inner
.subckt top p q
x1 p mid inner
x2 mid q inner
C1 mid 0 1p
.ends top
"""


def test_nested_cells_are_flattened_as_ngspice_names_them():
    cell = spice.flatten(spice.subckts(NESTED), "top")
    found = [(mos.name, mos.drain, mos.gate, mos.source, mos.body) for mos in cell.devices]
    print(found, sorted(cell.nodes))
    assert found == [("x1.XM1", "p", "mid", "x1.n1", "x1.n1"), ("x2.XM1", "mid", "q", "x2.n1", "x2.n1")]
    assert cell.nodes == {"p", "q", "mid", "x1.n1", "x2.n1"}


def test_bad_hierarchy_fails():
    looped = ".subckt top a\nx1 a top\n.ends\n"
    with pytest.raises(InputError, match="inside itself"):
        spice.flatten(spice.subckts(looped), "top")
    short = ".subckt inner a b\nXM1 a b a a sg13_hv_nmos\n.ends\n.subckt top p\nx1 p inner\n.ends\n"
    with pytest.raises(InputError, match="1 nets for the 2 ports"):
        spice.flatten(spice.subckts(short), "top")


def test_piece_maps_to_its_net():
    known = {"ta", "tb", "out", "n", "n__x"}
    for node, net in [("tb__a_1118_43278t30", "tb"), ("out__label7xt5", "out"), ("ta__a_1372_n3086n18", "ta"),
                      ("ta", "ta"), ("n__x__a_1_2t0", "n__x")]:
        print(f"{node} -> {nets.net_of(node, known)}")
        assert nets.net_of(node, known) == net


def test_unmappable_piece_fails():
    known = {"ta", "tb"}
    for node in ("zz__a_1_2t3", "tab__a_1_2t3", "__a_1_2t3", "zz"):
        with pytest.raises(InputError, match=f"node {node} is no net"):
            nets.net_of(node, known)
    waves = {"zz__a_1_2t3": flat(1.0), "ta": flat(0.0)}
    with pytest.raises(InputError, match="node zz__a_1_2t3 is no net"):
        terminals.worst_terminal([device("M1", "zz__a_1_2t3", "ta", "ta", "ta")], waves, TIME, [(0.0, 1e-6)], known)


def test_unsaved_piece_fails():
    # the net's other pieces are saved, but not the one at the device
    waves = {"d": flat(3.0), "d__a_1_1t1": flat(3.1), "s": flat(0.0)}
    mos = device("M1", "d__a_1_1t0", "s", "s", "s")
    with pytest.raises(InputError, match="net d__a_1_1t0 is not in the waveforms"):
        terminals.worst_terminal([mos], waves, TIME, [(0.0, 1e-6)], {"d", "s"})


def test_worst_over_pieces_in_both_orders():
    # the device sits on the lower drain piece, and the other piece is 0.3 V higher
    mos = device("M1", "d__a_1_1t0", "g", "s", "b")
    known = {"d", "g", "s", "b"}
    rest = {"d": flat(3.1), "g": flat(1.0), "s": flat(0.0), "b": flat(0.5)}
    for low, high in (("d__a_1_1t0", "d__a_1_1t1"), ("d__a_1_1t1", "d__a_1_1t0")):
        for waves in ({low: flat(3.0), high: flat(3.3), **rest}, {**rest, high: flat(3.3), low: flat(3.0)}):
            worst = terminals.worst_terminal([mos], waves, TIME, [(0.0, 1e-6)], known)
            print(f"{low} at 3.0 V, {high} at 3.3 V, order {list(waves)}: {worst}")
            assert worst.pair == "Vds"
            assert worst.volts == pytest.approx(3.3)
            assert worst.nets == ("d", "s")
            assert worst.own_volts == pytest.approx(3.0 if low == "d__a_1_1t0" else 3.3)


def test_pieces_are_compared_at_the_same_time():
    # drain's second piece peaks at one time and the source's second piece dips at another
    drain = flat(3.0)
    drain[10] = 3.4
    source = flat(0.0)
    source[20] = -0.3
    waves = {"d": flat(3.0), "d__a_1_1t0": drain, "s": flat(0.0), "s__a_2_2t0": source}
    worst = terminals.worst_terminal([device("M1", "d", "s", "s", "s")], waves, TIME, [(0.0, 1e-6)], {"d", "s"})
    print(worst)
    assert worst.volts == pytest.approx(3.4)
    assert worst.time == pytest.approx(TIME[10])


def saves(tmp_path, text, *extra):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    output = tmp_path / "mos_nodes.ngs"
    status = main(["saves", "--cell", "top", "--netlist", str(netlist), "--out", str(output), *extra])
    return status, output


def test_saves_lists_inner_terminal_nodes(tmp_path):
    status, output = saves(tmp_path, NESTED)
    print(output.read_text())
    assert status == 0
    assert "set mos_nodes = ( xdut.mid xdut.x1.n1 xdut.x2.n1 )" in output.read_text()


@pytest.mark.parametrize("count, status", [(SAVE_LIMIT, 0), (SAVE_LIMIT + 1, 2)])
def test_saves_limit(tmp_path, count, status):
    lines = [".subckt top p"] + [f"XM{i} p n{i} p p sg13_hv_nmos" for i in range(count)] + [".ends"]
    found, output = saves(tmp_path, "\n".join(lines) + "\n")
    print(f"{count} nodes: status {found}")
    assert found == status
    assert output.is_file() == (status == 0)


def test_saves_without_netlist_or_garbled_fails(tmp_path, capsys):
    output = tmp_path / "mos_nodes.ngs"
    output.write_text("stale")
    status = main(["saves", "--cell", "top", "--netlist", str(tmp_path / "none.spice"), "--out", str(output)])
    assert status == 2
    assert not output.exists()
    status, output = saves(tmp_path, ".subckt top a\nXM1 a a a a sg13_hv_nmos\n")
    assert status == 2
    assert "has no .ends" in capsys.readouterr().err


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
    assert "worst device XM1 in xdut |Vdb| 3.5000 V" in result.stdout
    assert spice.figures(result.stdout)["vterm_max_v"] == pytest.approx(3.5, abs=1e-6)


def test_pieces_through_ngspice_against_hand_values(tmp_path):
    run_dir = tmp_path / "pieces"
    ngspice.run((CASES / "pieces.sp").read_text(), run_dir, (CASES / "pieces.spice").read_text())
    names = set(raw.read(run_dir / "pieces.raw"))
    print(sorted(names))
    assert {"v(xdut.d__a_10_20t0)", "v(xdut.d__a_10_20t1)", "v(xdut.b__a_10_20t1)"} <= names
    assert "v(xdut.spare)" not in names
    result = subprocess.run(
        [sys.executable, "-m", "manystage.measure", "vterm", "--cell", "pieces", "--raw", "pieces.raw",
         "--dir", str(run_dir)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "worst device XM1 in xdut |Vdb| 4.0000 V" in result.stdout
    assert "on nets d and b (3.5000 V at its own terminals," in result.stdout
    assert spice.figures(result.stdout)["vterm_max_v"] == pytest.approx(4.0, abs=1e-3)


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
