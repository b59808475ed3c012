# SPDT sizing rules

from manystage import topology

# name: (W um, L um, fingers, group, rule)
DEVICES = {
    "mn_set": (4.0, 0.6, 2, "3v3", "overpowers mp_qb by about 10 to 1, so a set pulse flips the 3.3 V latch"),
    "mn_reset": (4.0, 0.6, 2, "3v3", "as mn_set, against mp_q"),
    "mp_q": (2.0, 0.5, 1, "3v3", "drives cp's plate up within about 1 ns"),
    "mn_q": (1.0, 0.6, 1, "3v3", "holds q low between pulses"),
    "mp_qb": (2.0, 0.5, 1, "3v3", "as mp_q, for cq's plate"),
    "mn_qb": (1.0, 0.6, 1, "3v3", "as mn_q"),
    "mp_h": (0.3, 4.0, 1, "tub", "weaker than the string above a span of 5.4 to 6.3 V (mos_ff to mos_ss), so a growing span pulls h down, and strong enough that h follows V_H as a started stage pumps it up"),
    "mp_x": (4.0, 0.5, 2, "tub", "with mn_x, puts the trip of h about 1 V under V_H"),
    "mn_h": (0.3, 5.0, 1, "tub", "lets a kick on h stand long enough to turn mp_x off"),
    "mn_x": (0.3, 10.0, 1, "tub", "about 1/270 of mp_x in W/L"),
    "mn_s1": (6.0, 0.6, 3, "tub", "diode string, tens of nA at a 3.3 V span at mos_ff"),
    "mn_s2": (6.0, 0.6, 3, "tub", "as mn_s1"),
    "mn_s3": (6.0, 0.6, 3, "tub", "as mn_s1"),
    "mn_s4": (6.0, 0.6, 3, "tub", "as mn_s1"),
    "mn_s5": (6.0, 0.6, 3, "tub", "as mn_s1"),
    "mp_o": (4.0, 0.5, 2, "tub", "drives a bypass gate of about 130 fF to V_H within 10 ns"),
    "mn_o": (2.0, 0.6, 1, "tub", "drives the bypass gate to V_L within 10 ns"),
}


def sizing():
    """The sizes of the SPDT, from fixed rules. Both coupling capacitors are one unit cap."""
    cell = topology.cell("spdt")
    devices = {}
    for mos in cell.devices:
        w_um, l_um, fingers, group, _ = DEVICES[mos.name]
        devices[mos.name] = {"w_um": w_um, "l_um": l_um, "ng": fingers, "group": group}
    banks = {bank.name: {"units": 1} for bank in cell.banks}
    return {"devices": devices, "banks": banks}


def rule(name):
    return DEVICES[name][4]
