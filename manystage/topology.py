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
    # gates of a logic cell in their order along the row: (gate name, device names)
    gates: tuple = ()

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


# 3.3 V logic gates: NMOS on the substrate at vss, PMOS in the NWell at vdd. A gate's
# devices are named mn_<gate>_<input> and mp_<gate>_<input>, or mn_<input> and mp_<input>
# when the gate is a cell of its own.


def _name(kind, gate, pin):
    return f"{kind}_{gate}_{pin}" if gate else f"{kind}_{pin}"


def _inverter(gate, a, y, supply="vdd"):
    # A PMOS fed from another supply sits in an NWell on that supply, so that every leak of
    # its drain pulls a resting output towards 0 V.
    return (
        Mos(_name("mn", gate, "a"), NMOS, y, a, "vss", "vss"),
        Mos(_name("mp", gate, "a"), PMOS, y, a, supply, supply),
    )


def _nand2(gate, a, b, y):
    inner = _name("n", gate, "ab")
    return (
        Mos(_name("mn", gate, "a"), NMOS, y, a, inner, "vss"),
        Mos(_name("mn", gate, "b"), NMOS, inner, b, "vss", "vss"),
        Mos(_name("mp", gate, "a"), PMOS, y, a, "vdd", "vdd"),
        Mos(_name("mp", gate, "b"), PMOS, y, b, "vdd", "vdd"),
    )


def _nor2(gate, a, b, y, supply="vdd"):
    # b's PMOS sits at the supply, a's at the output
    inner = _name("p", gate, "ab")
    return (
        Mos(_name("mn", gate, "a"), NMOS, y, a, "vss", "vss"),
        Mos(_name("mn", gate, "b"), NMOS, y, b, "vss", "vss"),
        Mos(_name("mp", gate, "a"), PMOS, y, a, inner, supply),
        Mos(_name("mp", gate, "b"), PMOS, inner, b, supply, supply),
    )


def _transmission(gate, a, y, on, off):
    # conducts while on is high and off is low
    return (
        Mos(_name("mn", gate, "t"), NMOS, y, on, a, "vss"),
        Mos(_name("mp", gate, "t"), PMOS, y, off, a, "vdd"),
    )


def _schmitt(gate, a, y):
    # inverter with hysteresis: the feedback pair moves the trip point away from the old output
    low = _name("n", gate, "fb")
    high = _name("p", gate, "fb")
    return (
        Mos(_name("mn", gate, "a"), NMOS, low, a, "vss", "vss"),
        Mos(_name("mn", gate, "y"), NMOS, y, a, low, "vss"),
        Mos(_name("mn", gate, "fb"), NMOS, "vdd", y, low, "vss"),
        Mos(_name("mp", gate, "a"), PMOS, high, a, "vdd", "vdd"),
        Mos(_name("mp", gate, "y"), PMOS, y, a, high, "vdd"),
        Mos(_name("mp", gate, "fb"), PMOS, "vss", y, high, "vdd"),
    )


def _gates(name, ports, parts):
    devices = sum((devices for _, devices in parts), ())
    gates = tuple((gate, tuple(mos.name for mos in devices)) for gate, devices in parts)
    return Cell(name, ports, devices, (), gates)


def inv():
    return _gates("inv", ("a", "y", "vdd", "vss"), [("", _inverter("", "a", "y"))])


def nand2():
    return _gates("nand2", ("a", "b", "y", "vdd", "vss"), [("", _nand2("", "a", "b", "y"))])


def nor2():
    return _gates("nor2", ("a", "b", "y", "vdd", "vss"), [("", _nor2("", "a", "b", "y"))])


def invg():
    # an inverter whose pull-up and NWell are on en, so y rests low while en is low
    return _gates("invg", ("a", "en", "y", "vdd", "vss"), [("", _inverter("", "a", "y", supply="en"))])


def nor2g():
    return _gates("nor2g", ("a", "b", "en", "y", "vdd", "vss"), [("", _nor2("", "a", "b", "y", supply="en"))])


def delay():
    # a long-channel inverter
    return _gates("delay", ("a", "y", "vdd", "vss"), [("", _inverter("", "a", "y"))])


def schmitt():
    return _gates("schmitt", ("a", "y", "vdd", "vss"), [("", _schmitt("", "a", "y"))])


def dffr():
    # positive-edge master-slave flip-flop with transmission gates; r high clears q at once
    parts = [
        ("ck", _inverter("ck", "clk", "cb")),
        ("rn", _inverter("rn", "r", "rn")),
        ("t1", _transmission("t1", "d", "m1", on="cb", off="clk")),
        ("m2", _nand2("m2", "m1", "rn", "m2")),
        ("m3", _inverter("m3", "m2", "m3")),
        ("t2", _transmission("t2", "m3", "m1", on="clk", off="cb")),
        ("t3", _transmission("t3", "m2", "s1", on="clk", off="cb")),
        ("q", _nor2("q", "s1", "r", "q")),
        ("s2", _inverter("s2", "q", "s2")),
        ("t4", _transmission("t4", "s2", "s1", on="cb", off="clk")),
    ]
    return _gates("dffr", ("d", "clk", "r", "q", "vdd", "vss"), parts)


def clkgen():
    # ph1 and ph4 come from the chain that en gates at its input; ph2 and ph3 take their
    # pull-up and its NWell from en, so all four rest low while en is low
    parts = [
        ("n0", _nand2("n0", "clk", "en", "n0")),
        ("ph1", _inverter("ph1", "n0", "ph1")),
        ("x2b", _inverter("x2b", "ph1", "x2b")),
        ("x2", _inverter("x2", "x2b", "x2")),
        ("ph4", _nor2("ph4", "x2b", "n0", "ph4")),
        ("ph2", _inverter("ph2", "ph1", "ph2", supply="en")),
        ("ph3", _nor2("ph3", "clk", "x2", "ph3", supply="en")),
    ]
    return _gates("clkgen", ("clk", "en", "ph1", "ph2", "ph3", "ph4", "vdd", "vss"), parts)


# the logic cells, signed off together as one library
LOGIC = ("inv", "nand2", "nor2", "invg", "nor2g", "delay", "schmitt", "dffr")

CELLS = {
    "doubler_stage": doubler_stage,
    "spdt": spdt,
    "inv": inv,
    "nand2": nand2,
    "nor2": nor2,
    "invg": invg,
    "nor2g": nor2g,
    "delay": delay,
    "schmitt": schmitt,
    "dffr": dffr,
    "clkgen": clkgen,
}


def cell(name):
    if name not in CELLS:
        raise KeyError(name)
    return CELLS[name]()
