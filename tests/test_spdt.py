# SPDT schematic tests

import pytest

from conftest import ROOT
from manystage import kit, sizing, topology
from manystage.errors import InputError
from manystage.measure import spice

NETLIST = ROOT / "cells" / "spdt.spice"
# each of pump2's three SPDTs costs its MOS in every pump2 run (architecture, CI and budgets)
MOS_LIMIT = 18
WELLS = {("tub", kit.NMOS): "vl", ("tub", kit.PMOS): "vh", ("3v3", kit.NMOS): "vss", ("3v3", kit.PMOS): "vdd"}


def mos_count(path):
    return len(spice.read_cell(path, "spdt").devices)


def test_schematic_holds_at_most_18_mos():
    count = mos_count(NETLIST)
    print(f"spdt: {count} MOS in {NETLIST.name}, limit {MOS_LIMIT}")
    assert count <= MOS_LIMIT


def test_count_just_past_the_limit_is_seen(tmp_path):
    # one device more than the limit, so the count above cannot pass by reading nothing
    text = NETLIST.read_text()
    extra = "".join(f"Xmn_extra{index} vl vl vl vl {kit.NMOS} w=1u l=0.6u ng=1\n"
                    for index in range(MOS_LIMIT + 1 - mos_count(NETLIST)))
    path = tmp_path / "spdt.spice"
    path.write_text(text.replace(".ends spdt", extra + ".ends spdt"))
    print(f"spdt: padded netlist holds {mos_count(path)} MOS")
    assert mos_count(path) == MOS_LIMIT + 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError):
        mos_count(tmp_path / "none.spice")


def test_every_body_sits_in_its_group_well():
    sized = sizing.load()["cells"]["spdt"]["devices"]
    for mos in topology.cell("spdt").devices:
        group = sized[mos.name]["group"]
        print(f"spdt: {mos.name} {group} body {mos.body}")
        assert mos.body == WELLS[group, mos.model]


def test_tub_devices_stay_between_the_rails():
    # the tub group must never touch the 3.3 V supplies, and the 3.3 V group never the rails
    sized = sizing.load()["cells"]["spdt"]["devices"]
    for mos in topology.cell("spdt").devices:
        nets = {mos.drain, mos.gate, mos.source, mos.body}
        if sized[mos.name]["group"] == "tub":
            assert not nets & {"vdd", "vss", "set", "reset"}, mos.name
        else:
            assert not nets & {"vh", "vl", "out"}, mos.name


def test_ports_and_no_multiplier():
    text = NETLIST.read_text()
    assert ".subckt spdt set reset vh vl out vdd vss" in text
    assert " m=" not in text
