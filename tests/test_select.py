# select schematic tests

import re

import pytest

from conftest import ROOT
from manystage import kit
from manystage.errors import InputError
from manystage.measure import spice

NETLIST = ROOT / "cells" / "select.spice"
# select with its power-on reset (architecture, CI and budgets)
MOS_LIMIT = 100


def mos_count(path):
    return len(spice.read_cell(path, "select").devices)


@pytest.mark.xfail(strict=True, reason="listed miss manystage:budget:select_mos in signoff/pending")
def test_select_holds_at_most_100_mos():
    count = mos_count(NETLIST)
    print(f"select: {count} MOS in {NETLIST.name}, limit {MOS_LIMIT}")
    assert count <= MOS_LIMIT


def test_count_just_past_the_limit_is_seen(tmp_path):
    # a netlist of exactly the limit passes, one device more does not
    devices = [f"Xmn_{k} vss vss vss vss {kit.NMOS} w=1u l=0.6u ng=1\n" for k in range(MOS_LIMIT + 1)]
    for count, verdict in ((MOS_LIMIT, True), (MOS_LIMIT + 1, False)):
        path = tmp_path / f"select_{count}.spice"
        path.write_text(".subckt select vdd vss\n" + "".join(devices[:count]) + ".ends select\n")
        print(f"select: padded netlist holds {mos_count(path)} MOS")
        assert (mos_count(path) <= MOS_LIMIT) == verdict


def test_every_register_has_no_reset():
    # en must move only at a fall of clk (design review DR6-6), so the power-on reset reaches the
    # registers only through their next state, never a latch device
    cell = spice.read_cell(NETLIST, "select")
    latch = re.compile(r"Xm[np]_(ready|(rail|run|wait|write)[12])[ms][tak]_", re.IGNORECASE)
    latches = [mos for mos in cell.devices if latch.match(mos.name)]
    print(f"select: {len(latches)} latch devices in {len(latches) // 12} registers")
    assert len(latches) == 9 * 12
    assert not [mos.name for mos in latches if {mos.gate, mos.drain, mos.source} & {"por", "porb"}]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError):
        mos_count(tmp_path / "none.spice")
