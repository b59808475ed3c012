# Logic cell sizing rules

from manystage import topology

# (W um, L um, fingers) of the NMOS and the PMOS of each input. The PMOS is about twice the
# NMOS, which balances rise and fall for these devices; series devices are not widened,
# because nothing in the 3.3 V logic runs faster than the 20 MHz clock.
INVERTER = ((1.0, 0.6, 1), (2.0, 0.5, 1))
NAND2 = ((2.0, 0.6, 1), (2.0, 0.5, 1))
NOR2 = ((1.0, 0.6, 1), (4.0, 0.5, 2))
TRANSMISSION = ((1.0, 0.6, 1), (2.0, 0.5, 1))
SCHMITT = ((1.0, 0.6, 1), (2.0, 0.5, 1))
# long channels for a delay of about 1 ns into one gate load
DELAY = ((0.3, 3.0, 1), (0.3, 2.0, 1))

LIBRARY = {
    "inv": {"": INVERTER},
    "nand2": {"": NAND2},
    "nor2": {"": NOR2},
    "invg": {"": INVERTER},
    "nor2g": {"": NOR2},
    "delay": {"": DELAY},
    "schmitt": {"": SCHMITT},
    "dffr": {"ck": INVERTER, "rn": INVERTER, "t1": TRANSMISSION, "m2": NAND2, "m3": INVERTER,
             "t2": TRANSMISSION, "t3": TRANSMISSION, "q": NOR2, "s2": INVERTER, "t4": TRANSMISSION},
}

# clkgen: each gate with the rule that sets it
CLKGEN = {
    "n0": (((0.5, 1.5, 1), (0.3, 1.5, 1)), "long channels: ph1 rises 0.3 ns after ph3 falls, and ph2 rises about 2 ns after clk falls, the time en has to change"),
    "ph1": (((1.0, 0.6, 1), (2.0, 0.5, 1)), "holds ph1 low against the kick that a rise of en gives it through ph2's PMOS"),
    "x2b": (DELAY, "the delay cell: ph4 rises and ph3 falls about 1 ns inside the other pair's edges"),
    "x2": (((0.5, 0.6, 1), (1.0, 0.5, 1)), "sharpens the delayed edge for ph3"),
    "ph4": (((1.0, 0.6, 1), (1.0, 0.5, 1)), "NMOS as wide as the PMOS, so ph4 falls early in the slow rise of n0"),
    "ph2": (((1.0, 0.6, 1), (4.0, 0.5, 2)), "a strong PMOS, so ph2 rises as ph1 falls and both are low for under 0.1 ns"),
    "ph3": (((0.5, 0.6, 1), (2.0, 0.5, 1)), "drives one driver input of the stage"),
}


# select: the gates of one kind share a rule, the registers repeat one latch pair
COMPLEX = ((1.0, 0.6, 1), (2.0, 0.5, 1))
KEEPER = ((0.3, 2.0, 1), (0.3, 2.0, 1))
RAIL_DRIVER = ((2.0, 0.6, 1), (4.0, 0.5, 2))
REGISTERS = ("ready", "rail1", "run1", "wait1", "write1", "rail2", "run2", "wait2", "write2")
SELECT_RULES = {
    "clock": (RAIL_DRIVER, "clkb drives the transmission gate of every latch with a sharp edge, since en follows it"),
    "transmission": (TRANSMISSION, "passes its input over the keeper, which it outdrives about eleven times"),
    "keeper": (KEEPER, "long and narrow, so a transmission gate writes the latch at every corner"),
    "inverter": (INVERTER, "the library inverter, as in the enable path of clkgen's gate bench"),
    "complex": (COMPLEX, "series devices are not widened, since nothing runs faster than the 20 MHz clock"),
    "rail": (RAIL_DRIVER, "drives B_1, the lower rail of two SPDTs, in a few ns"),
    "sense": (((0.3, 40.0, 1), (1.0, 0.5, 1)), "a long NMOS draws about a microampere through the two PMOS diodes"),
    "level": (((1.0, 0.6, 1), (0.3, 20.0, 1)), "a long PMOS load sets where the NMOS takes level down, and its current"),
    "schmitt": (SCHMITT, "the library schmitt, which cleans the slow edge of level"),
}


def select_kinds():
    """The rule of each gate of select."""
    kinds = {"ck": "clock", "b1t": "transmission", "b1a": "rail", "b1k": "keeper", "sense": "sense", "level": "level", "vlowb": "schmitt"}
    for name in REGISTERS:
        for half in "ms":
            kinds.update({f"{name}{half}t": "transmission", f"{name}{half}a": "inverter", f"{name}{half}k": "keeper"})
    for gate, names in topology.cell("select").gates:
        if gate not in kinds:
            kinds[gate] = "complex" if len(names) > 2 else "inverter"
    return kinds


def _entries(cell, sizes):
    """The device entries of a cell whose gates take the sizes of their kind."""
    devices = {}
    for gate, names in cell.gates:
        nmos, pmos = sizes[gate]
        for name in names:
            w_um, l_um, fingers = nmos if cell.device(name).model == topology.NMOS else pmos
            devices[name] = {"w_um": w_um, "l_um": l_um, "ng": fingers, "group": "3v3"}
    return {"devices": devices, "banks": {}}


def sizing():
    """The sizes of the logic cells and of clkgen, from fixed rules."""
    cells = {name: _entries(topology.cell(name), LIBRARY[name]) for name in topology.LOGIC}
    cells["clkgen"] = _entries(topology.cell("clkgen"), {gate: sizes for gate, (sizes, _) in CLKGEN.items()})
    cells["select"] = _entries(topology.cell("select"), {gate: SELECT_RULES[kind][0] for gate, kind in select_kinds().items()})
    return cells


def rule(gate):
    return CLKGEN[gate][1]
