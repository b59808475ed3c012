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
class Instance:
    """An instance of another cell of this project, its nets in the order of that cell's ports."""

    name: str
    cell: str
    nets: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    banks: tuple
    # gates of a logic cell in their order along the row: (gate name, device names)
    gates: tuple = ()
    instances: tuple = ()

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


def _network(kind, gate, expression, top, bottom, devices, count):
    """Devices of a series-parallel network between top and bottom, in place.

    An expression is an input name, ("series", ...) or ("parallel", ...). The PMOS network is
    the dual of the NMOS one, so kind swaps the two for it.
    """
    if isinstance(expression, str):
        count[expression] = count.get(expression, 0) + 1
        pin = expression if count[expression] == 1 else f"{expression}{count[expression]}"
        model, body = (NMOS, "vss") if kind == "n" else (PMOS, "vdd")
        devices.append(Mos(_name(f"m{kind}", gate, pin), model, top, expression, bottom, body))
        return
    join, *terms = expression
    if (join == "series") == (kind == "n"):
        inner = []
        for _ in terms[1:]:
            count["#"] = count.get("#", 0) + 1
            inner.append(_name(kind, gate, str(count["#"])))
        nodes = [top] + inner + [bottom]
        for k, term in enumerate(terms):
            _network(kind, gate, term, nodes[k], nodes[k + 1], devices, count)
    else:
        for term in terms:
            _network(kind, gate, term, top, bottom, devices, count)


def _complex(gate, expression, y):
    """A static CMOS gate whose output is the inverse of the expression."""
    nmos, pmos = [], []
    _network("n", gate, expression, y, "vss", nmos, {})
    _network("p", gate, expression, y, "vdd", pmos, {})
    return tuple(nmos + pmos)


def _latch(gate, d, x, y, on, off):
    """A latch whose output y is the inverse of d while on is high; a weak inverter holds x once it closes."""
    return [
        (f"{gate}t", _transmission(f"{gate}t", d, x, on, off)),
        (f"{gate}a", _inverter(f"{gate}a", x, y)),
        (f"{gate}k", _inverter(f"{gate}k", y, x)),
    ]


def _register(gate, d, q, qb):
    """Flip-flop on the falling edge of clk: q follows d, qb is the held node of its second latch."""
    return _latch(f"{gate}m", d, f"{gate}_m", f"{gate}_mb", "clk", "clkb") + _latch(f"{gate}s", f"{gate}_mb", qb, q, "clkb", "clk")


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


def _detector(gate, a, middle):
    """Two PMOS diodes from vdd over a long NMOS to vss: a sits two thresholds under vdd."""
    return (
        Mos(_name("mn", gate, "r"), NMOS, a, "vdd", "vss", "vss"),
        Mos(_name("mp", gate, "d1"), PMOS, middle, middle, "vdd", "vdd"),
        Mos(_name("mp", gate, "d2"), PMOS, a, a, middle, middle),
    )


def _level(gate, a, y):
    """An NMOS against a weak PMOS that is always on: y falls once a passes about a threshold."""
    return (
        Mos(_name("mn", gate, "a"), NMOS, y, a, "vss", "vss"),
        Mos(_name("mp", gate, "l"), PMOS, y, "vss", "vdd", "vdd"),
    )


def select():
    # Each stage steps through four registers on the falling edge of clk: rail (B_1, or the
    # command of B_2's SPDT), run (en), wait (a period of the clock running with the rail up,
    # and two periods of the rail after its write) and write (the command of C_n's SPDT). B_1 and every
    # SPDT write follow their register half a period later, while clk is high, so a write is a
    # pulse that can never meet its opposite, and every period of a register repeats it.
    series, parallel = "series", "parallel"
    parts = [
        ("ck", _inverter("ck", "clk", "clkb")),
        ("p1", _inverter("p1", "d1", "p1")),
        ("p2", _inverter("p2", "d2", "p2")),

        # Power-on reset: vlow is high until vdd passes two PMOS and one NMOS threshold, and por
        # holds on after it until the refresh has set every SPDT, so a fast ramp cannot cut the
        # refresh short.
        ("sense", _detector("sense", "sense", "sense_mid")),
        ("level", _level("level", "sense", "level")),
        ("vlowb", _schmitt("vlowb", "level", "vlowb")),
        ("vlow", _inverter("vlow", "vlowb", "vlow")),
        ("nready", _complex("nready", (series, "vlowb", (parallel, "ready", "fresh")), "next_readyb")),
        *_register("ready", "next_readyb", "readyb", "ready"),
        ("por", _nand2("por", "vlowb", "ready", "por")),
        ("porb", _inverter("porb", "por", "porb")),

        # both stages: the refresh sets every SPDT once the reset has brought both clocks and
        # B_1 down
        ("fresh", _complex("fresh", (parallel, "porb", "rail1", "run1", "run2"), "fresh")),

        # Stage 1 may start only while stage 2's rail is down, and stays up while stage 2 is
        # wanted. While stage 2 leaves, or the reset drains both stages, stage 1 is held up, so
        # stage 2 is always bypassed first.
        ("go1", _complex("go1", (parallel, (series, "porb", "p1", (parallel, "rail2b", (series, "rail1", "p2"))), (series, "rail1", "rail2", (parallel, "d2", "por"))), "go1b")),
        ("go1b", _inverter("go1b", "go1b", "go1")),
        ("nrail1", _complex("nrail1", (parallel, "go1", "run1", (series, "rail1", (parallel, "write1", "wait1"))), "next_rail1b")),
        *_register("rail1", "next_rail1b", "rail1b", "rail1"),
        *_latch("b1", "rail1b", "b1_hold", "b1", "clk", "clkb"),
        ("nrun1", _complex("nrun1", (parallel, "go1b", "rail1b"), "next_run1")),
        *_register("run1", "next_run1", "run1", "run1b"),
        ("en1a", _inverter("en1a", "run1", "en1a")),
        ("en1", _inverter("en1", "en1a", "en1")),

        # clear1 is high in the tail of stage 2's bypass under a running stage 1 that stays
        # wanted (00 to 01), so C_1 is reset and set again two periods later
        ("clear1", _complex("clear1", (series, "rail2", "run2b", "wait2", "write2b", "run1", "p1"), "clear1b")),
        ("clear1b", _inverter("clear1b", "clear1b", "clear1")),
        ("nwait1", _complex("nwait1", (parallel, "clear1", "rail1b", (series, "run1b", "write1b")), "next_wait1")),
        *_register("wait1", "next_wait1", "wait1", "wait1b"),
        ("nwrite1", _complex("nwrite1", (parallel, "fresh", (series, "clear1b", "run1", "wait1", (parallel, "go1", "write1"))), "next_write1b")),
        *_register("write1", "next_write1b", "write1b", "write1"),
        ("setc1", _nor2("setc1", "write1b", "clkb", "set_c1")),
        ("resetc1", _nor2("resetc1", "write1", "clkb", "reset_c1")),

        # Stage 2: clear2b is low as stage 1 drops its rail under a running stage 2 (the domino),
        # and in the first period after the power-on reset
        ("clear2", _complex("clear2", (parallel, (series, "rail1", "run1b", "write1b", "wait1b"), (series, "write1", "rail1b", "porb")), "clear2b")),
        ("ready2", _complex("ready2", (parallel, (series, "p1", "write1", "rail1"), (series, "d1", (parallel, "run2", (series, "rail1b", "write1b")))), "ready2b")),
        ("go2", _complex("go2", (parallel, "ready2b", "d2", "por"), "go2")),
        ("go2b", _inverter("go2b", "go2", "go2b")),
        ("nrail2", _complex("nrail2", (parallel, "fresh", (series, "clear2b", (parallel, "go2", "run2", (series, "rail2", (parallel, "write2", "wait2"))))), "next_rail2b")),
        *_register("rail2", "next_rail2b", "rail2b", "rail2"),
        ("setb2", _nor2("setb2", "rail2b", "clkb", "set_b2")),
        ("resetb2", _nor2("resetb2", "rail2", "clkb", "reset_b2")),
        ("nrun2", _complex("nrun2", (parallel, "go2b", (series, "rail2b", "run2b")), "next_run2")),
        *_register("run2", "next_run2", "run2", "run2b"),
        ("en2a", _inverter("en2a", "run2", "en2a")),
        ("en2", _inverter("en2", "en2a", "en2")),
        ("nwait2", _complex("nwait2", (parallel, "fresh", (series, "clear2b", "rail2", (parallel, "run2", "write2"))), "next_wait2b")),
        *_register("wait2", "next_wait2b", "wait2b", "wait2"),
        ("nwrite2", _complex("nwrite2", (parallel, "fresh", (series, "clear2b", "run2", "rail2", "wait2", (parallel, "go2", "write2"))), "next_write2b")),
        *_register("write2", "next_write2b", "write2b", "write2"),
        ("setc2", _nor2("setc2", "write2b", "clkb", "set_c2")),
        ("resetc2", _nor2("resetc2", "write2", "clkb", "reset_c2")),
    ]
    ports = ("d1", "d2", "clk", "en1", "en2", "b1", "set_c1", "reset_c1", "set_b2", "reset_b2", "set_c2", "reset_c2", "vdd", "vss")
    return _gates("select", ports, parts)


def pump(stages=2):
    """The pump of stages doublers in series, with its bypass switches, SPDTs, clocks and select.

    Stage n runs from IN_n to OUT_n (IN_1 = vin, OUT_1 = IN_2 = o1, OUT_N = vout). Its bypass
    PMOS joins the two, with its gate on C_n and its NWell on OUT_n. The SPDT of C_n sits on the
    rails (B_n, OUT_n), and the SPDT of B_{n+1} on (B_n, OUT_n), so each spans one VIN.
    """
    if stages != 2:
        raise ValueError(f"select orders two stages, so the pump has 2 stages, not {stages}")
    outs = [f"o{n}" for n in range(1, stages)] + ["vout"]
    ins = ["vin"] + outs[:-1]
    devices, instances = [], []
    instances.append(Instance("xsel", "select", ("d1", "d2", "clk", "en1", "en2", "b1", "set_c1", "reset_c1",
                                                  "set_b2", "reset_b2", "set_c2", "reset_c2", "vin", "vss")))
    for n in range(1, stages + 1):
        phases = tuple(f"ph{n}{k}" for k in (1, 2, 3, 4))
        instances.append(Instance(f"xgen{n}", "clkgen", ("clk", f"en{n}", *phases, "vin", "vss")))
        instances.append(Instance(f"xstage{n}", "doubler_stage", (ins[n - 1], outs[n - 1], *phases, "vin", "vss")))
        devices.append(Mos(f"mp_bypass{n}", PMOS, outs[n - 1], f"c{n}", ins[n - 1], outs[n - 1]))
        instances.append(Instance(f"xc{n}", "spdt", (f"set_c{n}", f"reset_c{n}", outs[n - 1], f"b{n}", f"c{n}", "vin", "vss")))
        if n < stages:
            instances.append(Instance(f"xb{n + 1}", "spdt", (f"set_b{n + 1}", f"reset_b{n + 1}", outs[n - 1], f"b{n}",
                                                             f"b{n + 1}", "vin", "vss")))
    banks = (Bank("cout", "vout", "vss"),)
    ports = ("vin", "vss", "clk", "d1", "d2", "vout")
    return Cell(f"pump{stages}", ports, tuple(devices), banks, instances=tuple(instances))


def pump2():
    return pump(2)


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
    "select": select,
    "pump2": pump2,
}


def cell(name):
    if name not in CELLS:
        raise KeyError(name)
    return CELLS[name]()


def mos_count(name):
    """MOS of a cell, counted through every instance of another cell."""
    found = cell(name)
    return len(found.devices) + sum(mos_count(instance.cell) for instance in found.instances)
