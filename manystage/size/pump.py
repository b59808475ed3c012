# pump2 sizing: what the top cell adds to its signed-off cells

import math

from manystage import kit, topology
from manystage.errors import InputError
from manystage.model import devices, hand
from manystage.size import optimise

# A bypass switch is on in series with the pumping stages of codes 01 and 10, so its
# on-resistance at mos_ss is held to this share of one stage's Rout.
BYPASS_SHARE = 0.06
# the gate load that the SPDT's output stage is sized to drive within 10 ns (spdt sizing, mp_o)
BYPASS_GATE_MAX_F = 130e-15
# the output capacitor of the specification's ripple row, nominal (cap_cmim at mos_tt)
COUT_F = 50e-12


def bypass(sizing, point):
    """The bypass PMOS: the narrowest on the finger grid whose on-resistance meets its share."""
    model, length = topology.PMOS, kit.LENGTH_FLOOR_UM[topology.PMOS]
    share = BYPASS_SHARE * hand.stage(sizing, point).r_out
    width = optimise._smallest(model, lambda w: devices.ron(model, w, length, point.process) <= share)
    gate = devices.gate_cap(model, width, length, point.process)
    if gate > BYPASS_GATE_MAX_F:
        raise InputError(f"the bypass switch of {width:g} um loads its SPDT with {gate * 1e15:.0f} fF, over the "
                         f"{BYPASS_GATE_MAX_F * 1e15:.0f} fF that the SPDT's output stage drives")
    return optimise.device(model, width, length, "tub")


def output_units(unit):
    """Unit capacitors of the output capacitor: the fewest that reach 50 pF at mos_tt."""
    one = hand.unit_cap(unit["w_um"], unit["l_um"], "tt")
    return math.ceil(COUT_F / one - 1e-9)


def sizing(found, point):
    """The sizing of pump2's own devices and output bank, from the sized doubler stage."""
    switch = bypass(found, point)
    cell = topology.cell("pump2")
    return {
        "devices": {mos.name: dict(switch) for mos in cell.devices},
        "banks": {"cout": {"units": output_units(found["unit_cap"])}},
    }


RULES = {
    "mp_bypass": f"on-resistance at mos_ss at most {100 * BYPASS_SHARE:g} % of one stage's Rout, "
                 f"gate under the {BYPASS_GATE_MAX_F * 1e15:.0f} fF that the SPDT drives",
}


def rule(name):
    return RULES[name.rstrip("0123456789")]
