# clkgen schematic tests

import pytest

from conftest import ROOT
from manystage import kit, sizing, topology
from manystage.errors import InputError
from manystage.measure import spice
from manystage.model import clkgen as hand

NETLIST = ROOT / "cells" / "clkgen.spice"
# pump2's two gated generators together (architecture, CI and budgets)
CLOCKS_MOS_LIMIT = 40
STAGES = 2


def mos_count(path):
    return len(spice.read_cell(path, "clkgen").devices)


def test_pump2_clocks_hold_at_most_40_mos():
    count = mos_count(NETLIST)
    print(f"clkgen: {count} MOS in {NETLIST.name}, {STAGES * count} for pump2's {STAGES} stages, limit {CLOCKS_MOS_LIMIT}")
    assert STAGES * count <= CLOCKS_MOS_LIMIT


def test_count_just_past_the_limit_is_seen(tmp_path):
    # one device more per generator pushes pump2 over the limit
    text = NETLIST.read_text()
    extra = f"Xmn_extra vss vss vss vss {kit.NMOS} w=1u l=0.6u ng=1\n"
    path = tmp_path / "clkgen.spice"
    path.write_text(text.replace(".ends clkgen", extra + ".ends clkgen"))
    print(f"clkgen: padded netlist holds {mos_count(path)} MOS")
    assert STAGES * mos_count(path) > CLOCKS_MOS_LIMIT


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError):
        mos_count(tmp_path / "none.spice")


def test_netlist_follows_the_topology():
    cell = topology.cell("clkgen")
    read = spice.read_cell(NETLIST, "clkgen")
    print(f"clkgen: {len(read.devices)} MOS read, {len(cell.devices)} in the topology")
    assert tuple(read.ports) == cell.ports
    written = {mos.name: (mos.drain, mos.gate, mos.source, mos.body) for mos in read.devices}
    assert written == {f"X{mos.name}": (mos.drain, mos.gate, mos.source, mos.body) for mos in cell.devices}


def test_only_the_gated_outputs_pull_up_from_en():
    cell = topology.cell("clkgen")
    from_en = sorted(mos.name for mos in cell.devices if mos.model == kit.PMOS and mos.source == "en")
    print(f"clkgen: PMOS sourced from en: {from_en}")
    assert from_en == ["mp_ph2_a", "mp_ph3_b"]

    # the gated PMOS share one NWell on en, every other PMOS sits at vdd and every NMOS at vss
    in_en_well = sorted(mos.name for mos in cell.devices if mos.body == "en")
    print(f"clkgen: PMOS in the NWell on en: {in_en_well}")
    assert in_en_well == ["mp_ph2_a", "mp_ph3_a", "mp_ph3_b"]
    assert all(mos.body == ("vss" if mos.model == kit.NMOS else mos.body) for mos in cell.devices)
    assert all(mos.body in ("vdd", "en") for mos in cell.devices if mos.model == kit.PMOS)


def test_every_gate_groups_its_own_devices():
    for name in (*topology.LOGIC, "clkgen"):
        cell = topology.cell(name)
        grouped = [device for _, devices in cell.gates for device in devices]
        print(f"{name}: {len(cell.gates)} gates, {len(grouped)} devices")
        assert sorted(grouped) == sorted(mos.name for mos in cell.devices)


def test_sizes_keep_the_length_floors():
    data = sizing.load()
    for name in (*topology.LOGIC, "clkgen"):
        for device, entry in data["cells"][name]["devices"].items():
            model = topology.cell(name).device(device).model
            assert entry["l_um"] >= kit.LENGTH_FLOOR_UM[model] - 1e-9, (name, device)
            assert entry["group"] == "3v3"


def test_hand_gap_grows_with_load():
    data = sizing.load()
    light = hand.gap_13(data, "tt")
    heavy = hand.gap_13(data, "tt", load=100e-15)
    print(f"hand gap_13: {light * 1e9:.3f} ns unloaded, {heavy * 1e9:.3f} ns with 100 fF on ph3")
    assert 0 < light < heavy


def test_hand_gap_is_slowest_at_mos_ss():
    data = sizing.load()
    gaps = {process: hand.gap_13(data, process) for process in ("ff", "tt", "ss")}
    print("hand gap_13: " + ", ".join(f"{process} {gap * 1e9:.3f} ns" for process, gap in gaps.items()))
    assert gaps["ff"] < gaps["tt"] < gaps["ss"]


def test_measured_gap_against_the_hand_count(tmp_path, capsys):
    # The hand count leaves out the slow edge that the delay cell hands to x2, so the
    # schematic runs about half as long again; a halved or doubled figure, or the gap of the
    # other edge, falls outside the band.
    from manystage.measure.__main__ import main
    from manystage.sim import ngspice

    data = sizing.load()
    counted = hand.gap_13(data, "tt", load=hand.stage_input_load(data, 3, "tt")) * 1e9
    cells = NETLIST.read_text() + (ROOT / "cells" / "doubler_stage.spice").read_text()
    folder = tmp_path / "phases"
    ngspice.run((ROOT / "benches" / "phases.sp").read_text(), folder, cells, ngspice.header("tt"))
    status = main(["phases", "--cell", "clkgen", "--dut", "xgen", "--raw", "phases.raw", "--dir", str(folder),
                   "--netlist", str(folder / "cells.spice")])
    out, err = capsys.readouterr()
    print(out, err)
    assert status == 0
    measured = spice.figures(out)["gap_13_ns"]
    print(f"gap_13: {measured:.3f} ns on the schematic at mos_tt, {counted:.3f} ns by hand, ratio {measured / counted:.2f}")
    assert 1.0 <= measured / counted <= 1.8
