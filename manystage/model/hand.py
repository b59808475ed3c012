# Hand equations of one doubler stage

import math
from dataclasses import dataclass
from functools import lru_cache

from manystage import topology
from manystage.model import devices, plate

# area and perimeter capacitance of cap_cmim, process specification section 2.12
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
CAP_SCALE = {"tt": 1.0, "ss": 0.9, "ff": 1.1}

# nodes held by a source or a large capacitor, which switch no parasitic of their own
QUIET = ("in", "out", "vdd", "vss")


@dataclass(frozen=True)
class Point:
    """An operating point: corner, supplies, load and clock."""

    process: str = "ss"
    vin: float = 3.3
    vdd: float = 3.3
    iload: float = 200e-6
    fclk: float = 20e6
    cout: float = 50e-12


@dataclass(frozen=True)
class Stage:
    c_pump: float
    r_ssl: float
    r_fsl: float
    r_out: float
    drop: float
    droop: float
    residual: float
    vterm: float
    vout: float
    ripple: float
    c_switched: float
    p_ideal: float
    p_plate: float
    p_switching: float
    p_in: float
    eff: float
    eff_schematic: float


def unit_cap(w_um, l_um, process="tt"):
    area = w_um * l_um * MIM_AREA_F_PER_UM2
    perimeter = 2 * (w_um + l_um) * MIM_PERIMETER_F_PER_UM
    return CAP_SCALE[process] * (area + perimeter)


@lru_cache(maxsize=256)
def bottom_plate_ratio(w_um, l_um, units):
    return plate.bottom_plate_ratio(w_um, l_um, units)


def ron(entry, model, process):
    return devices.ron(model, entry["w_um"], entry["l_um"], process)


def node_caps(cell, sized, process, nets=None):
    """Parasitic capacitance of every switching node (or of the nets given): gates on it, and junctions of drains and sources."""
    found = {}
    for mos in cell.devices:
        if nets is not None and not {mos.gate, mos.drain, mos.source} & set(nets):
            continue
        entry = sized["devices"][mos.name]
        gate = devices.gate_cap(mos.model, entry["w_um"], entry["l_um"], process)
        junction = devices.drain_cap(mos.model, entry["w_um"], process)
        found[mos.gate] = found.get(mos.gate, 0.0) + gate
        for net in (mos.drain, mos.source):
            found[net] = found.get(net, 0.0) + junction
    return {net: value for net, value in found.items() if net not in QUIET}


def stage(sizing, point=Point()):
    """Output, ripple, overstress bound and efficiency of one doubler stage."""
    cell = topology.cell("doubler_stage")
    sized = sizing["cells"]["doubler_stage"]
    parts = sized["devices"]
    unit = sizing["unit_cap"]
    one = unit_cap(unit["w_um"], unit["l_um"], point.process)
    banks = {name: entry["units"] * one for name, entry in sized["banks"].items()}
    c_pump = banks["cp1"]
    process = point.process

    # output resistance, Seeman and Sanders section II; each switch carries half the
    # output charge in one phase, so R_FSL is the plain sum over one branch's four switches
    r_ssl = 1.0 / (2 * point.fclk * c_pump)
    r_charge = ron(parts["mn_a"], topology.NMOS, process) + ron(parts["mn_d1b"], topology.NMOS, process)
    r_pump = ron(parts["mp_a"], topology.PMOS, process) + ron(parts["mp_d1b"], topology.PMOS, process)
    r_fsl = r_charge + r_pump
    r_out = math.hypot(r_ssl, r_fsl)
    drop = point.iload * r_out
    vout = point.vin + point.vdd - drop

    # When ph1 falls, ta drops a VDD under where it finished pumping, that is under in by
    # the droop I / (2 f C) and by what the charge phase left unfilled, exp(-x) / (1 - exp(-x))
    # of the droop with x = T / (2 r_charge C). mn_a's gate is boosted a VDD over in, so
    # its |Vgd| is VDD plus both. mp_a sees VDD plus the droop alone.
    droop = point.iload / (2 * point.fclk * c_pump)
    filled = 1.0 / (2 * point.fclk * r_charge * c_pump)
    residual = droop * math.exp(-filled) / (1.0 - math.exp(-filled))
    vterm = point.vdd + droop + residual

    # input power: ideal conversion, bottom plates, switched parasitics
    alpha = bottom_plate_ratio(unit["w_um"], unit["l_um"], sized["banks"]["cp1"]["units"])
    energy = point.vdd**2 * point.fclk
    c_switched = sum(node_caps(cell, sized, process).values())
    p_ideal = (point.vin + point.vdd) * point.iload
    p_plate = alpha * sum(banks.values()) * energy
    p_switching = c_switched * energy
    p_out = vout * point.iload
    p_in = p_ideal + p_plate + p_switching
    return Stage(
        c_pump=c_pump, r_ssl=r_ssl, r_fsl=r_fsl, r_out=r_out, drop=drop, droop=droop, vterm=vterm,
        vout=vout, ripple=point.iload / (2 * point.fclk * point.cout), c_switched=c_switched,
        residual=residual, p_ideal=p_ideal, p_plate=p_plate, p_switching=p_switching, p_in=p_in,
        eff=100 * p_out / p_in, eff_schematic=100 * p_out / (p_ideal + p_switching),
    )


@dataclass(frozen=True)
class Mode:
    """Hand figures of pump2 in one code: output, ripple, input power and efficiency."""

    code: str
    stages: int
    vout: float
    ripple: float
    p_control: float
    p_in: float
    eff: float
    eff_schematic: float


# each code of pump2 with the stages that pump and the bypass switches in the load's path
MODES = (("11", 0, ("mp_bypass1", "mp_bypass2")), ("01", 1, ("mp_bypass2",)), ("10", 1, ("mp_bypass1",)), ("00", 2, ()))
# the select nets that switch every period in a settled code: the clock, its inverse, and the
# write pulse that select repeats to each of the three SPDTs
SELECT_SWITCHING = ("clk", "clkb")
SPDT_PULSES = 3


def control_power(sizing, point, stages):
    """Power of the clocks and select: the clock nets of select and of both clkgens, every net of a running clkgen, and the repeated writes."""
    energy = point.vdd**2 * point.fclk
    sized = sizing["cells"]
    select = node_caps(topology.cell("select"), sized["select"], point.process, (*SELECT_SWITCHING, "set_c1"))
    generator = node_caps(topology.cell("clkgen"), sized["clkgen"], point.process)
    spdt = sized["spdt"]["devices"]["mn_set"]
    # one write pulse net: a nor2 output of select and the gate of the SPDT's input device
    pulse = select["set_c1"] + devices.gate_cap(topology.NMOS, spdt["w_um"], spdt["l_um"], point.process)
    running = sum(value for net, value in generator.items() if net != "en")
    idle = generator["clk"]
    total = sum(select[net] for net in SELECT_SWITCHING) + SPDT_PULSES * pulse
    total += stages * running + (2 - stages) * idle
    return total * energy


def pump2_modes(sizing, point=Point()):
    """pump2's hand figures in each code: the plan's equations with the bypass switches and the control power."""
    figures = stage(sizing, point)
    switches = sizing["cells"]["pump2"]["devices"]
    unit = sizing["unit_cap"]
    cout = sizing["cells"]["pump2"]["banks"]["cout"]["units"] * unit_cap(unit["w_um"], unit["l_um"], point.process)
    found = []
    for code, stages, path in MODES:
        r_bypass = sum(ron(switches[name], topology.PMOS, point.process) for name in path)
        vout = (stages + 1) * point.vin - point.iload * (stages * figures.r_out + r_bypass)
        p_control = control_power(sizing, point, stages)
        p_ideal = (stages + 1) * point.vin * point.iload
        p_in = p_ideal + stages * (figures.p_plate + figures.p_switching) + p_control
        p_schematic = p_ideal + stages * figures.p_switching + p_control
        p_out = vout * point.iload
        ripple = point.iload / (2 * point.fclk * cout) if stages else 0.0
        found.append(Mode(code, stages, vout, ripple, p_control, p_in, 100 * p_out / p_in, 100 * p_out / p_schematic))
    return found
