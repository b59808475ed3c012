# Rails measure of the spdt

import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from manystage.measure import spice
from manystage.measure.__main__ import main
from manystage.sim import ngspice

CELLS = """* switch with one MOS
.subckt switch set reset vh vl out vdd vss
XM1 vh vdd out vl sg13_hv_nmos w=1u l=0.6u ng=1
.ends switch
"""
DECK = "rails test\nxdut s r hi lo tap vdd 0 switch\n"
LOG = """window 0.9e-6 1e-6 high
window 1.9e-6 2e-6 high
window 2.9e-6 3e-6 low
window 3.9e-6 4e-6 low
"""
TIME = np.linspace(0.0, 4e-6, 401)
HIGH = ((0.9e-6, 1e-6), (1.9e-6, 2e-6))
LOW = ((2.9e-6, 3e-6), (3.9e-6, 4e-6))


def inside(window):
    return (TIME >= window[0]) & (TIME <= window[1])


def traces(errors=(0.1, 0.1, 0.05, 0.05)):
    """Rails at 6.6 and 3.3 V, and out 0.01 V off its rail but for one sample in each window."""
    out = np.where(TIME < 2.5e-6, 6.6 - 0.01, 3.3 + 0.01)
    for (start, stop), error, sign in zip(HIGH + LOW, errors, (-1, -1, 1, 1)):
        index = int(np.flatnonzero(inside((start, stop)))[3])
        out[index] = (6.6 if sign < 0 else 3.3) + sign * error
    return {"v(hi)": np.full(len(TIME), 6.6), "v(lo)": np.full(len(TIME), 3.3), "v(tap)": out,
            "v(vdd)": np.full(len(TIME), 3.3)}


def write_raw(path, waves):
    # write the binary layout that ngspice writes
    names = ["time", *waves]
    head = ["Title: rails test", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis",
            "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    head.append("Binary:")
    data = np.column_stack([TIME, *waves.values()]).astype("<f8")
    path.write_bytes(("\n".join(head) + "\n").encode() + data.tobytes())


def rails(tmp_path, capsys, waves=None, log=LOG, deck=DECK, cells=CELLS, command="rails", extra=()):
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "cells.spice").write_text(cells)
    if waves is not False:
        write_raw(tmp_path / "rails.raw", traces() if waves is None else waves)
    status = main([command, "--cell", "switch", "--raw", "rails.raw", "--dir", str(tmp_path), *extra])
    out, err = capsys.readouterr()
    print(out, err)
    return status, out, err


def fails(tmp_path, capsys, says, **change):
    status, out, err = rails(tmp_path, capsys, **change)
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert says in err
    return err


def test_rails_of_a_plain_run(tmp_path, capsys):
    status, out, _ = rails(tmp_path, capsys)
    figures = spice.figures(out)
    assert status == 0
    assert figures["err_high_v"] == pytest.approx(0.1)
    assert figures["err_low_v"] == pytest.approx(0.05)
    assert figures["err_max_v"] == pytest.approx(0.1)
    assert figures["vterm_max_v"] == pytest.approx(3.3)
    assert "worst device XM1 in xdut |" in out


@pytest.mark.parametrize("errors, high, low", [
    ((0.2, 0.1, 0.05, 0.03), 0.2, 0.05),
    ((0.1, 0.2, 0.03, 0.05), 0.2, 0.05),
    ((0.05, 0.03, 0.3, 0.1), 0.05, 0.3),
    ((0.03, 0.05, 0.1, 0.3), 0.05, 0.3),
])
def test_worst_pick_in_both_orders(tmp_path, capsys, errors, high, low):
    print(f"window errors {errors}")
    status, out, _ = rails(tmp_path, capsys, waves=traces(errors))
    figures = spice.figures(out)
    assert status == 0
    assert figures["err_high_v"] == pytest.approx(high)
    assert figures["err_low_v"] == pytest.approx(low)
    assert figures["err_max_v"] == pytest.approx(max(high, low))


def test_missing_raw_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "rails.raw: no raw file", waves=False)


def test_net_not_in_raw_or_netlist_fails(tmp_path, capsys):
    waves = traces()
    del waves["v(tap)"]
    fails(tmp_path, capsys, "rails.raw: no v(tap), the out net of xdut", waves=waves)
    fails(tmp_path, capsys, "cells.spice: .subckt switch has no port out", cells=CELLS.replace("vl out vdd", "vl o vdd"))
    fails(tmp_path, capsys, "no instance xdut in", deck="rails test\n")


def test_window_without_sample_fails(tmp_path, capsys):
    log = LOG + "window 5e-6 6e-6 low\n"
    fails(tmp_path, capsys, "run.log line 5: window 5e-06 to 6e-06 s holds no sample of", log=log)


@pytest.mark.parametrize("name, value, says", [
    ("v(tap)", np.nan, "rails.raw: v(tap) is not finite at 0.9300 us, in the window of"),
    ("v(hi)", np.inf, "rails.raw: v(hi) is not finite at 0.9300 us, in the window of"),
    ("v(vdd)", np.nan, "rails.raw, xdut: XM1: Vgs is not finite"),
])
def test_value_not_finite_fails(tmp_path, capsys, name, value, says):
    waves = traces()
    waves[name][93] = value
    fails(tmp_path, capsys, says, waves=waves)


@pytest.mark.parametrize("tag", ["high", "low"])
def test_log_without_high_or_low_fails(tmp_path, capsys, tag):
    log = "".join(line + "\n" for line in LOG.splitlines() if not line.endswith(tag))
    fails(tmp_path, capsys, f"run.log names no 'window START STOP {tag}' line", log=log)


@pytest.mark.parametrize("line, says", [
    ("window 1e-6", "is not 'window START STOP'"),
    ("window 1e-6 2e-6 high now", "is not 'window START STOP'"),
    ("window 1e-6 two high", "is not 'window START STOP'"),
    ("window 1e-6 nan high", "is not 'window START STOP'"),
    ("window 1e-6 2e-6 middle", "window tag middle is neither high nor low"),
    ("window 2e-6 1e-6 high", "window 2e-06 to 1e-06 s is empty"),
    ("window 1e-6 1e-6 low", "window 1e-06 to 1e-06 s is empty"),
    ("window 1e-6 2e-6", "a rails window must be tagged high or low"),
])
def test_garbled_window_line_fails(tmp_path, capsys, line, says):
    err = fails(tmp_path, capsys, says, log=LOG.replace("window 2.9e-6 3e-6 low", line))
    assert "run.log line 3: " in err


def test_untagged_window_still_serves_vterm(tmp_path, capsys):
    status, out, _ = rails(tmp_path, capsys, log="window 0.9e-6 1e-6\n", command="vterm")
    assert status == 0
    assert spice.figures(out)["vterm_max_v"] == pytest.approx(3.3)


def test_vterm_takes_the_worst_of_two_duts(tmp_path, capsys):
    # the gate of xdut2 sits at 8.0 V, 4.7 V over its body on vl, and xdut reads 3.3 V at most
    deck = DECK + "xdut2 s r hi lo tap vdd2 0 switch\n"
    waves = {**traces(), "v(vdd2)": np.full(len(TIME), 8.0)}
    for duts in (["xdut", "xdut2"], ["xdut2", "xdut"]):
        extra = [word for dut in duts for word in ("--dut", dut)]
        status, out, _ = rails(tmp_path, capsys, waves=waves, deck=deck, command="vterm", extra=extra)
        assert status == 0
        assert "worst device XM1 in xdut2 |Vgb| 4.7000 V" in out
        assert spice.figures(out)["vterm_max_v"] == pytest.approx(4.7)


def test_divider_through_ngspice_against_hand_values(tmp_path):
    run_dir = tmp_path / "divider"
    ngspice.run((CASES / "rails_divider.sp").read_text(), run_dir, (CASES / "rails_divider.spice").read_text())
    result = subprocess.run(
        [sys.executable, "-m", "manystage.measure", "rails", "--cell", "divider", "--raw", "divider.raw",
         "--dir", str(run_dir)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    print(result.stdout, result.stderr)
    figures = spice.figures(result.stdout)
    assert result.returncode == 0
    assert figures["err_high_v"] == pytest.approx(0.100, abs=1e-3)
    assert figures["err_low_v"] == pytest.approx(0.050, abs=1e-3)
    assert figures["err_max_v"] == pytest.approx(0.100, abs=1e-3)
    assert figures["vterm_max_v"] == pytest.approx(9.9, abs=1e-3)
    assert "worst device XM1 in xdut |Vdb|" in result.stdout


def test_missing_raw_exits_with_status_two(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "cells.spice").write_text(CELLS)
    result = subprocess.run(
        [sys.executable, "-m", "manystage.measure", "rails", "--cell", "switch", "--raw", "rails.raw",
         "--dir", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.strip().endswith("rails.raw: no raw file")
