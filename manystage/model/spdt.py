# Hand equations of the SPDT cell

import argparse
import math
import sys
from dataclasses import dataclass

from manystage import sizing, topology
from manystage.errors import InputError
from manystage.model import devices, hand

VDD = 3.3
V_LOW = 3.3
V_HIGH = 9.9
BYPASS_GATE_F = 130e-15
NEAR_V = 0.2
STEPS = 400


@dataclass(frozen=True)
class Device:
    """Plain square-law and subthreshold parameters of one sized device at one corner."""

    beta: float
    vt: float
    i_vt: float
    swing: float
    gamma: float
    surface: float


@dataclass(frozen=True)
class Corner:
    process: str
    devices: dict
    parasitic: dict
    coupling: dict
    string: tuple


@dataclass(frozen=True)
class Follow:
    t_h: float
    t_x: float
    t_out: float
    total: float
    trip: float
    x_out: float


@dataclass(frozen=True)
class Figures:
    process: str
    kick_h: float
    kick_x: float
    trip: float
    depth: float
    string: float
    follow: Follow


def swept(model, l_um, process, path):
    lengths = devices.device_data(model, process, path)["l_um"]
    return min(devices.positive(l_um, f"{model} length"), lengths[-1]), lengths


def parameters(model, w_um, l_um, process, path=devices.DATA):
    """Square-law and subthreshold parameters, with k' = L / (Ron W (swing_v - Vt - vds_v / 2)) from the bench's Ron."""
    l_swept, _ = swept(model, l_um, process, path)
    w_um = devices.positive(w_um, f"{model} width")
    vt = devices.threshold(model, l_swept, process, path)
    overdrive = devices.condition("swing_v", path) - vt - devices.condition("vds_v", path) / 2
    k_prime = l_swept / (devices.ron(model, 1.0, l_swept, process, path) * overdrive)
    return Device(
        beta=k_prime * w_um / l_um,
        vt=vt,
        i_vt=devices.condition("vt_na_per_square", path) * 1e-9 * w_um / l_um,
        swing=devices.swing(model, process, path),
        gamma=devices.body_effect(model, process, path),
        surface=devices.condition("surface_potential_v", path),
    )


def gate_cap(model, w_um, l_um, process, path=devices.DATA):
    # Past the longest swept length, extend the gate charge linearly in L (k' and Vt are held
    # in parameters()), which holds for a long channel such as mn_x's.
    l_swept, lengths = swept(model, l_um, process, path)
    if l_um == l_swept:
        return devices.gate_cap(model, w_um, l_um, process, path)
    last = devices.gate_cap(model, w_um, lengths[-1], process, path)
    before = devices.gate_cap(model, w_um, lengths[-2], process, path)
    return last + (l_um - lengths[-1]) * (last - before) / (lengths[-1] - lengths[-2])


def string_chain(topo):
    """The diode-connected devices from V_L up to h, bottom first."""
    chain, node = [], "vl"
    while node != "h":
        found = [mos for mos in topo.devices if mos.source == node and mos.gate == mos.drain and mos.name not in chain]
        if len(found) != 1:
            raise InputError(f"{topo.name}: no single diode string from vl to h at {node}")
        chain.append(found[0].name)
        node = found[0].drain
    return tuple(chain)


def corner(sizing_data, process, path=devices.DATA):
    """Device parameters and node capacitances of the sized spdt at one corner."""
    topo = topology.cell("spdt")
    sized = sizing_data["cells"]["spdt"]
    unit = sizing_data["unit_cap"]

    # square-law and subthreshold parameters
    models = {}
    for mos in topo.devices:
        entry = sized["devices"][mos.name]
        models[mos.name] = parameters(mos.model, entry["w_um"], entry["l_um"], process, path)

    # gates on a node, and junctions of drains and sources
    parasitic = {}
    for mos in topo.devices:
        entry = sized["devices"][mos.name]
        gate = gate_cap(mos.model, entry["w_um"], entry["l_um"], process, path)
        junction = devices.drain_cap(mos.model, entry["w_um"], process, path)
        parasitic[mos.gate] = parasitic.get(mos.gate, 0.0) + gate
        for net in (mos.drain, mos.source):
            parasitic[net] = parasitic.get(net, 0.0) + junction

    # coupling capacitors by their top plate
    one = hand.unit_cap(unit["w_um"], unit["l_um"], process)
    coupling = {bank.top: sized["banks"][bank.name]["units"] * one for bank in topo.banks}
    return Corner(process, models, parasitic, coupling, string_chain(topo))


def threshold(mos, vsb=0.0):
    return mos.vt + mos.gamma * (math.sqrt(mos.surface + vsb) - math.sqrt(mos.surface))


def saturation(mos, vgs, vsb=0.0):
    """Saturation current: exponential under the threshold, square law over it."""
    vt = threshold(mos, vsb)
    if vgs <= vt:
        return mos.i_vt * 10 ** ((vgs - vt) / mos.swing)
    return mos.i_vt + mos.beta / 2 * (vgs - vt) ** 2


def triode(mos, vgs, vds):
    overdrive = vgs - mos.vt
    if overdrive <= 0:
        return 0.0
    if vds >= overdrive:
        return mos.beta / 2 * overdrive**2
    return mos.beta * (overdrive * vds - vds**2 / 2)


def gate_voltage(mos, current, vsb=0.0):
    """|Vgs| at which a device in saturation carries current, the inverse of saturation()."""
    vt = threshold(mos, vsb)
    if current <= mos.i_vt:
        return vt + mos.swing * math.log10(current / mos.i_vt)
    return vt + math.sqrt(2 * (current - mos.i_vt) / mos.beta)


def bisect(function, low, high, steps=100):
    """The root of a rising function between low and high."""
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def charge_share(vdd, c, c_par):
    """Step on a node of parasitic c_par when the far plate of c moves by vdd."""
    devices.positive(vdd, "kick supply")
    devices.positive(c, "coupling capacitance")
    if isinstance(c_par, bool) or not isinstance(c_par, (int, float)) or not math.isfinite(c_par) or c_par < 0:
        raise InputError(f"parasitic capacitance: {c_par!r} is not a number of at least 0")
    return vdd * c / (c + c_par)


def kick(cell, node, vdd=VDD):
    """Step on latch node h or x when its coupling capacitor's far plate moves by vdd."""
    if node not in cell.coupling:
        raise InputError(f"spdt: no coupling capacitor on {node} (known: {', '.join(sorted(cell.coupling))})")
    return charge_share(vdd, cell.coupling[node], cell.parasitic.get(node, 0.0))


def trip(cell, vl=V_LOW, vh=V_HIGH):
    """h at which mn_x and mp_x carry the same square-law saturation current."""
    n, p = cell.devices["mn_x"], cell.devices["mp_x"]
    if vh - vl <= n.vt + p.vt:
        raise InputError(f"spdt: a span of {vh - vl:.3f} V is not over Vtn + |Vtp| = {n.vt + p.vt:.3f} V, "
                         "so h has no trip point")
    a, b = math.sqrt(n.beta), math.sqrt(p.beta)
    return (a * (vl + n.vt) + b * (vh - p.vt)) / (a + b)


def string_current(cell, span=VDD):
    """Current of the diode string across span, every diode's body at V_L."""
    span = devices.positive(span, "string span")
    chain = [cell.devices[name] for name in cell.string]

    # stack the diodes from V_L up, each source at the sum of those below
    def over(bottom):
        current = saturation(chain[0], bottom)
        total = bottom
        for diode in chain[1:]:
            total += gate_voltage(diode, current, total)
        return total - span

    return saturation(chain[0], bisect(over, 0.0, span))


def pull(cell, h, vl, vh, fall):
    """Current that pulls h down: the string and mn_h against mp_h."""
    # Take x where V_L was before the fall, because cq holds it near there against the weak
    # mn_x while h falls.
    x = vl + fall
    string = string_current(cell, h - vl)
    down = saturation(cell.devices["mn_h"], x - vl)
    up = triode(cell.devices["mp_h"], vh - x, vh - h)
    return string + down - up


def follow(cell, vl=V_LOW, vh=V_HIGH, fall=VDD, load=BYPASS_GATE_F, near=NEAR_V):
    """Time from a step of V_L down by fall, under a held V_H, until out is within near of V_L."""
    c_h = cell.coupling["h"] + cell.parasitic["h"]
    c_x = cell.coupling["x"] + cell.parasitic["x"]
    h_trip = trip(cell, vl, vh)

    # h from V_H to the trip point, by midpoint steps
    step = (vh - h_trip) / STEPS
    t_h = 0.0
    for index in range(STEPS):
        h = vh - (index + 0.5) * step
        current = pull(cell, h, vl, vh, fall)
        if current <= 0:
            raise InputError(f"spdt: mp_h holds h at {h:.2f} V against the string and mn_h, so out does not follow V_L")
        t_h += c_h * step / current

    # level of x at which mn_o holds out within near of V_L against mp_o
    mp_o, mn_o = cell.devices["mp_o"], cell.devices["mn_o"]
    x_out = bisect(lambda x: triode(mn_o, x - vl, near) - saturation(mp_o, vh - x), vl, vh)

    # Past the trip, take h to keep falling at its rate there, so that mp_x's overdrive grows
    # linearly while mp_x lifts x and cq to x_out.
    rate = pull(cell, h_trip, vl, vh, fall) / c_h
    start = vh - h_trip - cell.devices["mp_x"].vt
    beta = cell.devices["mp_x"].beta
    needed = c_x * max(x_out - (vl + fall), 0.0)

    def moved(t):
        return beta / 2 * (start * rate * t**2 + rate**2 * t**3 / 3) - needed

    t_x = bisect(moved, 0.0, 1e-3) if needed > 0 else 0.0

    # out from V_H to near over V_L through mn_o, x at V_H
    c_out = load + cell.parasitic["out"]
    drive = vh - vl - mn_o.vt
    t_out = c_out * (vh - vl - drive) / (mn_o.beta / 2 * drive**2)
    t_out += c_out / (mn_o.beta * drive) * math.log((2 * drive - near) / near)
    return Follow(t_h, t_x, t_out, t_h + t_x + t_out, h_trip, x_out)


def figures(sizing_data, process, path=devices.DATA):
    cell = corner(sizing_data, process, path)
    h_trip = trip(cell)
    return Figures(
        process=process, kick_h=kick(cell, "h"), kick_x=kick(cell, "x"), trip=h_trip,
        depth=V_HIGH - h_trip, string=string_current(cell), follow=follow(cell),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m manystage.model.spdt",
                                     description="Print the spdt's hand figures at every corner.")
    parser.add_argument("--sizing", default=str(sizing.DEFAULT_PATH), help="sizing file (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        data = sizing.load(args.sizing)
        rows = [figures(data, process) for process in devices.PROCESSES]
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("| corner | kick h (V) | kick x (V) | trip of h (V) | string (nA) | h to trip (ns) | x edge (ns) "
          "| out edge (ns) | follow (ns) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        f = row.follow
        print(f"| {row.process} | {row.kick_h:.3f} | {row.kick_x:.3f} | {row.trip:.3f} | {row.string * 1e9:.1f} | "
              f"{f.t_h * 1e9:.1f} | {f.t_x * 1e9:.1f} | {f.t_out * 1e9:.2f} | {f.total * 1e9:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
