# V_H step measure of the spdt

import numpy as np
import pytest

from manystage.measure import spice
from manystage.measure.__main__ import main

CELLS = """* switch with one MOS
.subckt switch set reset vh vl out vdd vss
XM1 vh vdd out vl sg13_hv_nmos w=1u l=0.6u ng=1
.ends switch
"""
DECK = "vh step test\nxdut s r hi lo tap vdd 0 switch\n"
LOG = "window 1.3e-6 2.3e-6\n"
TIME = np.linspace(0.0, 2.3e-6, 2301)


def traces(peak, end=0.01):
    """vh rising 6.6 to 7.9 V in 5 ns at 1.3 us, out 0.01 V under it but for one sample and the last."""
    high = np.interp(TIME, [0.0, 1.3e-6, 1.305e-6, 2.3e-6], [6.6, 6.6, 7.9, 7.9])
    out = high - 0.01
    out[1320] = high[1320] - peak
    out[-1] = high[-1] - end
    return {"v(hi)": high, "v(lo)": np.full(len(TIME), 3.3), "v(tap)": out, "v(vdd)": np.full(len(TIME), 3.3)}


def write_raw(path, waves):
    # write the binary layout that ngspice writes
    names = ["time", *waves]
    head = ["Title: vh step test", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis",
            "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    head.append("Binary:")
    data = np.column_stack([TIME, *waves.values()]).astype("<f8")
    path.write_bytes(("\n".join(head) + "\n").encode() + data.tobytes())


def measure(tmp_path, capsys, raw_bytes=None, waves=None):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "cells.spice").write_text(CELLS)
    if raw_bytes is not None:
        (tmp_path / "vh_step.raw").write_bytes(raw_bytes)
    elif waves is not None:
        write_raw(tmp_path / "vh_step.raw", waves)
    status = main(["vh_step", "--cell", "switch", "--raw", "vh_step.raw", "--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    print(out, err)
    return status, out, err


@pytest.mark.parametrize("peak", [0.21, 0.19])
def test_peak_either_side_of_the_limit(tmp_path, capsys, peak):
    status, out, _ = measure(tmp_path, capsys, waves=traces(peak, end=0.05))
    figures = spice.figures(out)
    assert status == 0
    assert figures["err_max_v"] == pytest.approx(peak)
    assert (figures["err_max_v"] > 0.2) == (peak > 0.2)
    assert figures["err_end_v"] == pytest.approx(0.05)
    assert figures["vterm_max_v"] == pytest.approx(4.6)


def fails(tmp_path, capsys, says, **change):
    status, _, err = measure(tmp_path, capsys, **change)
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert says in err
    assert "Traceback" not in err


def test_missing_raw_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "vh_step.raw: no raw file")


def test_garbled_raw_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "vh_step.raw: ", raw_bytes=b"Title: nothing\nNo. Variables: 2\n\x00\x01")
