# doubler_stage layout

import klayout.db as db

from manystage import topology
from manystage.errors import InputError
from manystage.layout import bank, driver, layers, mos, taps, tub
from manystage.layout import rules as r
from manystage.layout.draw import Canvas
from manystage.layout.rules import nm

# routing room between blocks
CHANNEL = nm(2.0)
BLOCK_GAP = nm(4.0)
DRIVER_GAP = nm(3.0)
# Metal3 wires in the tub: the pump nodes carry a few mA at the clock edges (200 uA on
# average), the boosted gate nodes little
PUMP_CURRENT = 2.0
PUMP_WIRE = r.wire(PUMP_CURRENT, r.JMAX_MN)
GATE_WIRE = nm(0.5)
# the vss trunk and its branches, on Metal4
TRUNK = nm(2.0)
# bank pairs, each drawn as one array
PUMP = ("cp1", "cp2")
BOOST = ("cp3", "cp4")


def _chains(cell, sized):
    """Inverter chains of the drivers, each from a port to a bottom plate, by input name."""
    drivers = [m for m in cell.devices if sized["devices"][m.name]["group"] == "3v3"]
    inverters = []
    for n in (m for m in drivers if m.model == topology.NMOS):
        twin = [p for p in drivers if p.model == topology.PMOS and p.drain == n.drain and p.gate == n.gate]
        if len(twin) != 1 or n.source != "vss" or twin[0].source != "vdd":
            raise InputError(f"{cell.name}: {n.name} is not one half of an inverter between vdd and vss")
        inverters.append(driver.Inverter(mos.sized(n, sized), mos.sized(twin[0], sized), n.gate, n.drain))
    by_input = {inverter.input: inverter for inverter in inverters}
    chains = []
    for first in sorted((i for i in inverters if i.input in cell.ports), key=lambda i: i.input):
        chain = [first]
        while chain[-1].output in by_input:
            chain.append(by_input[chain[-1].output])
        chains.append(chain)
    return chains


def generate(layout, kit, sizing, name="doubler_stage"):
    cell = topology.cell(name)
    sized = sizing["cells"][name]
    unit = sizing["unit_cap"]
    canvas = Canvas(layout, layout.create_cell(name))
    banks = {one.name: one for one in cell.banks}

    def block(suffix):
        return Canvas(layout, layout.create_cell(f"{name}_{suffix}"))

    # draw the banks, each pair as one array with its own dummy ring
    arrays = {}
    for label, (a, b) in (("pump", PUMP), ("boost", BOOST)):
        where = block(label)
        nets = {"A": (banks[a].top, banks[a].bottom), "B": (banks[b].top, banks[b].bottom)}
        counts = {"A": sized["banks"][a]["units"], "B": sized["banks"][b]["units"]}
        drawn = bank.bank(where, kit, unit["w_um"], unit["l_um"], nets, counts)
        bank.dummy_ring(where, kit, drawn)
        arrays[label] = (where, drawn)

    # draw the tub of the switches
    switches = [m for m in cell.devices if sized["devices"][m.name]["group"] == "tub"]
    for m in switches:
        well = "in" if m.model == topology.NMOS else "out"
        if m.source != well or m.body != well:
            raise InputError(f"{name}: {m.name} must have source and body on {well} to sit in the tub")
    tub_cell = block("tub")
    nmos = [mos.sized(m, sized) for m in switches if m.model == topology.NMOS]
    pmos = [mos.sized(m, sized) for m in switches if m.model == topology.PMOS]
    local_tub = tub.tub(tub_cell, kit, nmos, pmos)

    # place the pump bank at the origin, the tub and boost bank above it
    pump_cell, pump = arrays["pump"]
    boost_cell, local_boost = arrays["boost"]
    canvas.insert(pump_cell, db.Vector(0, 0))
    pump_top = max(box.top for _, box in pump.top.values())
    tub_shift = db.Vector(pump.array.left - local_tub.guard.left, pump_top + CHANNEL - local_tub.guard.bottom)
    canvas.insert(tub_cell, tub_shift)
    switch_tub = local_tub.moved(tub_shift)
    boost_bottom = min(box.bottom for _, box in local_boost.bottom.values())
    boost_shift = db.Vector(switch_tub.guard.right + BLOCK_GAP - local_boost.array.left, switch_tub.guard.bottom - boost_bottom)
    canvas.insert(boost_cell, boost_shift)
    boost = local_boost.moved(boost_shift)

    # draw the drivers below the pump bank, the boost drivers east of it
    chains = _chains(cell, sized)
    landing = {**pump.bottom, **boost.bottom}
    metals = [landing[chain[-1].output][0] for chain in chains]
    trunk_left = pump.array.left - CHANNEL - TRUNK
    starts, x = [], pump.array.left + CHANNEL
    for chain in chains:
        if chain[-1].output in boost.bottom:
            x = max(x, pump.array.right + CHANNEL)
        starts.append(x)
        x += driver.chain_width(kit, chain) + DRIVER_GAP
    driver_cell = block("drivers")
    local_row = driver.row(driver_cell, kit, chains, starts, metals, trunk_left, x)
    pump_bottom = min(box.bottom for _, box in pump.bottom.values())
    row_shift = db.Vector(0, pump_bottom - CHANNEL - local_row.outline.top)
    canvas.insert(driver_cell, row_shift)
    drivers = local_row.moved(row_shift)

    # route the tub: one Metal3 wire per net, with taps where it meets its terminals
    taps_of = {}
    for m in switches:
        for terminal, net in (("drain", m.drain), ("gate", m.gate)):
            taps_of.setdefault(net, []).append((m.name, terminal))
    widths = {net: PUMP_WIRE if net in pump.top else GATE_WIRE for net in taps_of}
    nets = {net: (widths[net], [n for n, t in found if t == "gate"]) for net, found in taps_of.items()}
    columns = tub.wire_columns(nets, switch_tub.devices, switch_tub.left, switch_tub.right, mos.GATE_PAD_W // 2)
    for net, x in columns.items():
        width = widths[net]
        ys = []
        for device_name, terminal in taps_of[net]:
            device = switch_tub.devices[device_name]
            if terminal == "gate":
                pad = mos.tap_gate(canvas, device, x, 3)
                ys += [pad.bottom, pad.top]
            else:
                area = mos.tap_drain(canvas, device, x, width, 3, r.vias(PUMP_CURRENT) if net in pump.top else 1)
                ys += [area.bottom, area.top]
        if net in pump.top:
            metal, bus = pump.top[net]
            ys.append(bus.bottom)
            wire = canvas.rect(layers.METAL3, db.Box(x - width // 2, min(ys), x - width // 2 + width, max(ys)))
            if metal != 3:
                canvas.via(3, metal, wire & bus)
        elif net in boost.top:
            metal, bus = boost.top[net]
            ys.append(bus.top)
            wire = canvas.rect(layers.METAL3, db.Box(x - width // 2, min(ys), x - width // 2 + width, max(ys)))
            link = canvas.rect(layers.METAL2, db.Box(wire.left, bus.bottom, bus.left + bank.BUS, bus.top))
            canvas.via(2, 3, wire & link)
            canvas.via(2, metal, db.Box(bus.left, bus.bottom, bus.left + bank.BUS, bus.top))
        else:
            raise InputError(f"{name}: the net {net} reaches no bank")

    # route the driver outputs to the bottom plates
    for net, (metal, rise) in drivers.outputs.items():
        bus_metal, bus = landing[net]
        canvas.rect(layers.metal(metal), db.Box(rise.left, rise.top - 1, rise.right, bus.top))
        if net in boost.bottom:
            canvas.rect(layers.metal(bus_metal), db.Box(bus.right - 1, bus.bottom, rise.right, bus.top))

    # tie the guard ring, dummy rings and driver substrate rail together on Metal4
    guard = switch_tub.guard
    trunk = canvas.rect(layers.METAL4, db.Box(trunk_left, drivers.vss.bottom, trunk_left + TRUNK, guard.center().y + TRUNK // 2))
    canvas.via(1, 4, db.Box(trunk.left, drivers.vss.bottom, trunk.right, drivers.vss.top))
    west = db.Box(guard.left, guard.center().y - TRUNK // 2, guard.left + taps.PTAP_WIDTH, guard.center().y + TRUNK // 2)
    canvas.rect(layers.METAL4, db.Box(trunk.left, west.bottom, west.right, west.top))
    canvas.via(1, 4, west)
    for pad in pump.vss:
        if pad.left < pump.array.center().x:
            canvas.rect(layers.METAL4, db.Box(trunk.left, pad.bottom, pad.right, pad.top))
    corners = sorted(boost.vss, key=lambda pad: (pad.left, pad.bottom))
    if corners:
        pad = corners[0]
        east = db.Box(guard.right - taps.PTAP_WIDTH, pad.bottom, guard.right, pad.top)
        canvas.rect(layers.METAL4, db.Box(east.left, pad.bottom, pad.right, pad.top))
        canvas.via(1, 4, east)

    # cover every transistor with thick gate oxide
    activ = canvas.region(layers.ACTIV).bbox()
    canvas.rect(layers.THICKGATEOX, activ.enlarged(nm(r.TGO_A), nm(r.TGO_A)))

    # label the ports
    span = nm(4.0)
    for net, wire in drivers.inputs.items():
        canvas.label(3, net, db.Box(wire.left, wire.bottom, wire.right, wire.bottom + span))
    canvas.label(1, "vss", db.Box(trunk.right + span, drivers.vss.bottom, trunk.right + 2 * span, drivers.vss.top))
    canvas.label(1, "vdd", db.Box(trunk.right + span, drivers.vdd.bottom, trunk.right + 2 * span, drivers.vdd.top))
    canvas.label(1, "in", switch_tub.bulk)
    ring = switch_tub.well.enlarged(-nm(r.NW_E1), -nm(r.NW_E1))
    canvas.label(1, "out", db.Box(ring.left, ring.bottom, ring.left + taps.NTAP_WIDTH, ring.bottom + taps.NTAP_WIDTH))
    return canvas.cell
