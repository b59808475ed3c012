# Cell topologies
#
# The netlist writer and the layout generators both read the connections from here, so the
# two views cannot disagree on a net. Sizes come from sizing/pump2.json alone.

from dataclasses import dataclass


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Bank:
    name: str
    top: str
    bottom: str


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    banks: tuple

    def device(self, name):
        for mos in self.devices:
            if mos.name == name:
                return mos
        raise KeyError(name)


NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


def _driver(phase):
    # two inverters from the phase input to the bottom plate
    inner = f"n{phase}"
    plate = f"b{phase}"
    clock = f"ph{phase}"
    return (
        Mos(f"mn_d{phase}a", NMOS, inner, clock, "vss", "vss"),
        Mos(f"mp_d{phase}a", PMOS, inner, clock, "vdd", "vdd"),
        Mos(f"mn_d{phase}b", NMOS, plate, inner, "vss", "vss"),
        Mos(f"mp_d{phase}b", PMOS, plate, inner, "vdd", "vdd"),
    )


def doubler_stage():
    switches = (
        Mos("mn_a", NMOS, "ta", "ga", "in", "in"),
        Mos("mn_b", NMOS, "tb", "gb", "in", "in"),
        Mos("mn_ga", NMOS, "ga", "gb", "in", "in"),
        Mos("mn_gb", NMOS, "gb", "ga", "in", "in"),
        Mos("mp_a", PMOS, "ta", "tb", "out", "out"),
        Mos("mp_b", PMOS, "tb", "ta", "out", "out"),
    )
    drivers = sum((_driver(phase) for phase in (1, 2, 3, 4)), ())
    banks = (
        Bank("cp1", "ta", "b1"),
        Bank("cp2", "tb", "b2"),
        Bank("cp3", "ga", "b3"),
        Bank("cp4", "gb", "b4"),
    )
    ports = ("in", "out", "ph1", "ph2", "ph3", "ph4", "vdd", "vss")
    return Cell("doubler_stage", ports, switches + drivers, banks)


def spdt():
    # 3.3 V set-reset latch: q is high after a set pulse and low after a reset pulse
    memory = (
        Mos("mn_set", NMOS, "qb", "set", "vss", "vss"),
        Mos("mn_reset", NMOS, "q", "reset", "vss", "vss"),
        Mos("mp_q", PMOS, "q", "qb", "vdd", "vdd"),
        Mos("mn_q", NMOS, "q", "qb", "vss", "vss"),
        Mos("mp_qb", PMOS, "qb", "q", "vdd", "vdd"),
        Mos("mn_qb", NMOS, "qb", "q", "vss", "vss"),
    )
    latch = (
        Mos("mp_h", PMOS, "h", "x", "vh", "vh"),
        Mos("mp_x", PMOS, "x", "h", "vh", "vh"),
        Mos("mn_h", NMOS, "h", "x", "vl", "vl"),
        Mos("mn_x", NMOS, "x", "h", "vl", "vl"),
    )
    nodes = ("h", "s1", "s2", "s3", "s4", "vl")
    string = tuple(Mos(f"mn_s{index + 1}", NMOS, top, top, bottom, "vl")
                   for index, (top, bottom) in enumerate(zip(nodes, nodes[1:])))
    output = (
        Mos("mp_o", PMOS, "out", "x", "vh", "vh"),
        Mos("mn_o", NMOS, "out", "x", "vl", "vl"),
    )
    banks = (
        Bank("cp", "h", "q"),
        Bank("cq", "x", "qb"),
    )
    ports = ("set", "reset", "vh", "vl", "out", "vdd", "vss")
    return Cell("spdt", ports, memory + latch + string + output, banks)


CELLS = {"doubler_stage": doubler_stage, "spdt": spdt}


def cell(name):
    if name not in CELLS:
        raise KeyError(name)
    return CELLS[name]()
