# spdt layout

from dataclasses import dataclass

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
# between a latch output's rise and the gate columns on either side
RISE_GAP = nm(1.0)
# Metal3 wires in the tub, the Metal4 wires from the top plates and the latch crossover.
# The latch nodes move only when the select code changes, so they carry no average current.
WIRE = nm(0.5)
WIRE_GAP = nm(1.0)
# length of a port's pin
LABEL = nm(2.0)


@dataclass(frozen=True)
class Half:
    """One side of the latch: the pull-down from a port and the inverter that shares its output."""

    pull: mos.Device
    command: str
    inverter: driver.Inverter

    @property
    def output(self):
        return self.inverter.output


def _halves(cell, sized):
    """The two halves of the set-reset latch, by output net."""
    memory = [m for m in cell.devices if sized["devices"][m.name]["group"] == "3v3"]
    nmos = [m for m in memory if m.model == topology.NMOS and m.source == "vss"]
    halves = {}
    for p in (m for m in memory if m.model == topology.PMOS and m.source == "vdd"):
        twin = [n for n in nmos if n.drain == p.drain and n.gate == p.gate]
        pull = [n for n in nmos if n.drain == p.drain and n.gate in cell.ports]
        if len(twin) == 1 and len(pull) == 1:
            inverter = driver.Inverter(mos.sized(twin[0], sized), mos.sized(p, sized), p.gate, p.drain)
            halves[p.drain] = Half(mos.sized(pull[0], sized), pull[0].gate, inverter)
    crossed = all(half.inverter.input in halves and half.inverter.input != net for net, half in halves.items())
    if len(halves) != 2 or not crossed or len(memory) != 6:
        raise InputError(f"{cell.name}: the 3.3 V devices must form a latch of two cross-coupled inverters"
                         " between vdd and vss, each output pulled down by one NMOS from a port")
    return halves


def _wells(cell, switches):
    """The nets of the NWell (PMOS bodies) and the isolated PWell (NMOS bodies)."""
    wells = {}
    for m in switches:
        wells.setdefault(m.model, set()).add(m.body)
    if any(len(nets) != 1 for nets in wells.values()) or len(wells) != 2:
        raise InputError(f"{cell.name}: the tub needs one PMOS body net and one NMOS body net")
    return next(iter(wells[topology.PMOS])), next(iter(wells[topology.NMOS]))


def _stack(nmos, pwell):
    """The NMOS from the bottom up: the diode string from its PWell end, then the rest."""
    diodes = {m.source: m for m in nmos if m.gate == m.drain}
    string = []
    net = pwell
    while net in diodes and diodes[net] not in string:
        string.append(diodes[net])
        net = diodes[net].drain
    rest = [m for m in nmos if m not in string]
    return string + rest


def _capacitors(canvas, kit, unit_w, unit_l, order):
    """One row of single-unit capacitors inside a ring of dummies; order holds the banks west to east."""
    unit = bank.plates(kit, unit_w, unit_l)
    mim = kit.mim(unit_w, unit_l)
    plate = kit.shapes(mim, layers.MIM).bbox()
    pitch_x, pitch_y = unit.pitch
    active_top = pitch_y + unit.height
    array = db.Box(0, 0, (len(order) + 2) * pitch_x - bank.GAP, active_top + unit.row_gap + unit.height)

    # place the active units and join their plates
    columns, straps, islands = [], {}, {}
    for index, one in enumerate(order):
        column = bank.Column(one.name, 1, (index + 1) * pitch_x)
        canvas.place(mim, column.x - plate.left, pitch_y - plate.bottom)
        straps[one.name], islands[one.name] = bank.join_column(canvas, unit, column, pitch_y, active_top)
        columns.append(column)
    units = [(column.x, pitch_y, column.net) for column in columns]
    drawn = bank.Bank(columns, 1, (unit_w, unit_l), (pitch_x, pitch_y), units, {}, {}, array)
    bank.dummy_ring(canvas, kit, drawn)
    return drawn, straps, islands


def _width(kit, devices):
    return max(mos.activ_size(kit, d.model, d.w, d.l, d.ng)[0] for d in devices if d is not None)


def _half_width(kit, half):
    parts = ((half.pull,), (half.inverter.nmos, half.inverter.pmos))
    return sum(2 * driver.GATE_SIDE + _width(kit, part) for part in parts)


def _latch(canvas, kit, west, east, rises, left, right):
    """Draw the latch in one row between a vss rail (south) and a vdd rail (north).

    The west half runs pull-down then inverter, the east half inverter then pull-down, so
    that the west output reaches the east inverter's gate on Metal2. Each output rises on
    Metal4 at its x in rises, east of its half.
    """
    devices = [d for half in (west, east) for d in (half.pull, half.inverter.nmos, half.inverter.pmos)]
    height = {d.name: mos.activ_size(kit, d.model, d.w, d.l, d.ng)[1] for d in devices}
    nmos_top = driver.VSS_GAP + max(height[d.name] for d in devices if d.model == topology.NMOS)
    pmos_bottom = nmos_top + driver.PMOS_RISE
    vdd_bottom = pmos_bottom + max(height[d.name] for d in devices if d.model == topology.PMOS) + driver.VDD_GAP

    # draw the rails, their Metal1 widened away from the transistors, and the well
    vss_tap = taps.strip(canvas, kit, "p", db.Box(left, -taps.PTAP_WIDTH, right, 0))
    vdd_tie = taps.well_tie(canvas, db.Box(left, vdd_bottom, right, vdd_bottom + taps.NTAP_WIDTH))
    vss = canvas.rect(layers.METAL1, db.Box(left, vss_tap.top - driver.RAIL, right, vss_tap.top))
    vdd = canvas.rect(layers.METAL1, db.Box(left, vdd_tie.bottom, right, vdd_tie.bottom + driver.RAIL))
    well = db.Box(left - nm(r.NW_E1), pmos_bottom - nm(r.NW_C1), right + nm(r.NW_E1), vdd_tie.top + nm(r.NW_E1))
    canvas.rect(layers.NWELL, well)
    top = max(well.top, vdd.top)
    bottom = vss.bottom

    def slot(x, n, p):
        """One gate column and the transistors east of it; returns the gate x, the pair and the east edge."""
        gate_x = x + driver.GATE_SIDE
        x0 = gate_x + driver.GATE_SIDE
        x1 = x0 + _width(kit, (n, p))
        span = (gate_x - driver.GATE_WIRE // 2, x1)
        nmos = mos.transistor(canvas, kit, n.name, n.model, n.w, n.l, n.ng, x0, nmos_top - height[n.name], x0, x1, gate=span)
        canvas.rect(layers.METAL1, db.Box(nmos.source.left, vss.top - 1, nmos.source.right, nmos.source.bottom + 1))
        mos.tap_gate(canvas, nmos, gate_x, 3)
        pmos = None
        if p is not None:
            pmos = mos.transistor(canvas, kit, p.name, p.model, p.w, p.l, p.ng, x0, pmos_bottom, x0, x1, mirror=True, gate=span)
            canvas.rect(layers.METAL1, db.Box(pmos.source.left, pmos.source.top - 1, pmos.source.right, vdd.bottom + 1))
            mos.tap_gate(canvas, pmos, gate_x, 3)
        return gate_x, nmos, pmos, x1

    def column(gate_x, y0, y1):
        return canvas.rect(layers.METAL3, db.Box(gate_x - driver.GATE_WIRE // 2, y0, gate_x + driver.GATE_WIRE // 2, y1))

    # place each half west of its rise
    starts = [rises[half.output] - driver.OUTPUT // 2 - RISE_GAP - _half_width(kit, half) for half in (west, east)]
    if starts[0] < left or starts[1] < rises[west.output] + driver.OUTPUT // 2 + RISE_GAP:
        raise InputError("the latch does not fit under its capacitors")
    west_pull_x, west_pull, _, x = slot(starts[0], west.pull, None)
    west_gate_x, west_n, west_p, _ = slot(x, west.inverter.nmos, west.inverter.pmos)
    east_gate_x, east_n, east_p, x = slot(starts[1], east.inverter.nmos, east.inverter.pmos)
    east_pull_x, east_pull, _, _ = slot(x, east.pull, None)

    # bring the commands down to the bottom edge
    inputs = {}
    for half, gate_x, pull in ((west, west_pull_x, west_pull), (east, east_pull_x, east_pull)):
        inputs[half.command] = column(gate_x, bottom, pull.gate.center().y)

    # join each output's drain bars, the west one's on to the east inverter's gate column
    bar = west_pull.drain
    rise = {net: db.Box(x - driver.OUTPUT // 2, bar.bottom, x + driver.OUTPUT // 2, bar.top) for net, x in rises.items()}
    reach = db.Box(east_gate_x - driver.GATE_WIRE // 2, bar.bottom, east_gate_x + driver.GATE_WIRE // 2, bar.top)
    canvas.rect(layers.METAL2, db.Box(bar.left, bar.bottom, reach.right, bar.top))
    canvas.cuts(layers.VIA2, reach, r.VN_C1)
    canvas.rect(layers.METAL2, db.Box(east_n.drain.left, bar.bottom, rise[east.output].right, bar.top))

    # take the outputs up to the top edge on Metal4
    outputs = {}
    for net, area in rise.items():
        canvas.via(2, 4, area, minimum=r.vias(driver.CURRENT))
        outputs[net] = (4, canvas.rect(layers.METAL4, db.Box(area.left, area.bottom, area.right, top)))

    # join the gates of each inverter
    column(east_gate_x, east_n.gate.center().y, east_p.gate.center().y)
    column(west_gate_x, west_n.gate.center().y, top)

    # feed the west gates from the east output over a Metal3 crossover along the top edge
    east_rise = rise[east.output]
    crossover = canvas.rect(layers.METAL3, db.Box(west_gate_x - driver.GATE_WIRE // 2, top - WIRE, east_rise.right, top))
    canvas.via(3, 4, db.Box(east_rise.left, crossover.bottom, east_rise.right, crossover.top))

    inverters = {west.output: (west_n, west_p), east.output: (east_n, east_p)}
    return driver.Row(inputs, outputs, vdd, vss, db.Box(left, bottom, right, top), inverters)


def generate(layout, kit, sizing, name="spdt"):
    cell = topology.cell(name)
    sized = sizing["cells"][name]
    canvas = Canvas(layout, layout.create_cell(name))

    def block(suffix):
        return Canvas(layout, layout.create_cell(f"{name}_{suffix}"))

    # sort the devices into the tub and the latch
    switches = [m for m in cell.devices if sized["devices"][m.name]["group"] == "tub"]
    nwell, pwell = _wells(cell, switches)
    halves = _halves(cell, sized)
    for m in switches:
        if m.model == topology.PMOS and m.source != nwell:
            raise InputError(f"{name}: {m.name} must have its source on {nwell} to sit in the NWell")
        if m.model == topology.NMOS and m.source == nwell:
            raise InputError(f"{name}: {m.name} has its source on {nwell}, which the PWell cannot reach")

    # keep the capacitors in the order listed, each bottom plate on one latch output
    order = list(cell.banks)
    if sorted(one.bottom for one in order) != sorted(halves):
        raise InputError(f"{name}: each bottom plate must be on its own latch output")
    if any(sized["banks"][one.name]["units"] != 1 for one in order):
        raise InputError(f"{name}: the capacitors must be single units")
    unit = sizing["unit_cap"]

    # draw the capacitor row at the origin
    caps_cell = block("caps")
    caps, straps, islands = _capacitors(caps_cell, kit, unit["w_um"], unit["l_um"], order)
    canvas.insert(caps_cell, db.Vector(0, 0))
    array = caps.array

    # draw the latch below it, each output rising under its bottom plate's strap
    west, east = (halves[one.bottom] for one in order)
    rises = {one.bottom: straps[one.name].center().x for one in order}
    latch_cell = block("latch")
    local_row = _latch(latch_cell, kit, west, east, rises, array.left, array.right)
    row_shift = db.Vector(0, array.bottom - CHANNEL - local_row.outline.top)
    canvas.insert(latch_cell, row_shift)
    latch = local_row.moved(row_shift)

    # draw the tub east of the capacitors, its guard ring level with the latch row's foot
    nmos = _stack([m for m in switches if m.model == topology.NMOS], pwell)
    pmos = [m for m in switches if m.model == topology.PMOS]
    apart = [m.name for m in nmos if m.source != pwell]
    tub_cell = block("tub")
    local_tub = tub.tub(tub_cell, kit, [mos.sized(m, sized) for m in nmos], [mos.sized(m, sized) for m in pmos], apart=apart)
    tub_shift = db.Vector(array.right + BLOCK_GAP - local_tub.guard.left, latch.vss.bottom - local_tub.guard.bottom)
    canvas.insert(tub_cell, tub_shift)
    switch_tub = local_tub.moved(tub_shift)
    devices = switch_tub.devices

    # find a Metal3 wire for every other net in the tub
    terminals = {}
    for m in switches:
        for terminal, net in (("drain", m.drain), ("gate", m.gate), ("source", m.source)):
            if net not in (nwell, pwell) or terminal != "source":
                terminals.setdefault(net, []).append((m.name, terminal))

    # A drain or gate on a well net takes its wire down to a source bar that the well's tie
    # already holds. Only a planted fault draws such a net.
    for well, model in ((pwell, topology.NMOS), (nwell, topology.PMOS)):
        if well in terminals:
            tied = next(m for m in switches if m.model == model and m.source == well and m.name not in apart)
            terminals[well].append((tied.name, "source"))
    nets = {net: (WIRE, [device for device, terminal in found if terminal == "gate"]) for net, found in terminals.items()}
    columns = tub.wire_columns(nets, devices, switch_tub.left, switch_tub.right)
    reached = {nwell, pwell, "vdd", "vss", *columns, *latch.inputs}
    missing = sorted({one.top for one in order} - set(columns)) + sorted(set(cell.ports) - reached)
    if missing:
        raise InputError(f"{name}: no wire in the tub for {', '.join(missing)}")

    # take the top plates north and east to the tub on staggered Metal4 wires, the westmost highest
    reach = {}
    for level, one in enumerate(reversed(order)):
        strap = straps[one.name]
        x = columns[one.top]
        bottom = array.top + WIRE_GAP + level * (WIRE + WIRE_GAP)
        canvas.rect(layers.METAL4, db.Box(strap.left, islands[one.name].bottom, strap.right, bottom + WIRE))
        canvas.rect(layers.METAL4, db.Box(strap.left, bottom, x + WIRE // 2, bottom + WIRE))
        canvas.via(3, 4, db.Box(x - WIRE // 2, bottom, x - WIRE // 2 + WIRE, bottom + WIRE))
        reach[one.top] = [bottom, bottom + WIRE]

    # run each net's wire past its taps
    for net, x in sorted(columns.items()):
        ys = list(reach.get(net, []))
        for device_name, terminal in terminals[net]:
            device = devices[device_name]
            if terminal == "gate":
                pad = mos.tap_gate(canvas, device, x, 3)
            elif terminal == "drain":
                pad = mos.tap_drain(canvas, device, x, WIRE, 3)
            else:
                bar = device.source
                pad = canvas.via(1, 3, db.Box(x - WIRE // 2, bar.bottom, x - WIRE // 2 + WIRE, bar.top))
            ys += [pad.bottom, pad.top]
        if net in cell.ports:
            ys.append(switch_tub.guard.top)
        wire = canvas.rect(layers.METAL3, db.Box(x - WIRE // 2, min(ys), x - WIRE // 2 + WIRE, max(ys)))
        if net in cell.ports:
            canvas.label(3, net, db.Box(wire.left, wire.top - LABEL, wire.right, wire.top))

    # bring the bottom plates down to the latch outputs
    for one in order:
        strap = straps[one.name]
        _, rise = latch.outputs[one.bottom]
        canvas.rect(layers.METAL4, db.Box(strap.left, rise.top, strap.right, strap.top))

    # tie the latch rail and the dummy ring's south-east corner to the guard ring
    guard = switch_tub.guard
    canvas.rect(layers.METAL1, db.Box(latch.vss.right, latch.vss.bottom, guard.left + taps.PTAP_WIDTH, latch.vss.top))
    pad = max(caps.vss, key=lambda box: (box.right, -box.bottom))
    canvas.rect(layers.METAL4, db.Box(pad.left, pad.bottom, guard.left + taps.PTAP_WIDTH, pad.top))
    canvas.via(1, 4, db.Box(guard.left, pad.bottom, guard.left + taps.PTAP_WIDTH, pad.top))

    # cover every transistor with thick gate oxide
    activ = canvas.region(layers.ACTIV).bbox()
    canvas.rect(layers.THICKGATEOX, activ.enlarged(nm(r.TGO_A), nm(r.TGO_A)))

    # label the other ports
    for net, wire in latch.inputs.items():
        canvas.label(3, net, db.Box(wire.left, wire.bottom, wire.right, wire.bottom + LABEL))
    canvas.label(1, "vss", db.Box(latch.vss.left, latch.vss.bottom, latch.vss.left + LABEL, latch.vss.top))
    canvas.label(1, "vdd", db.Box(latch.vdd.left, latch.vdd.bottom, latch.vdd.left + LABEL, latch.vdd.top))
    canvas.label(1, pwell, switch_tub.bulk)
    ring = switch_tub.well.enlarged(-nm(r.NW_E1), -nm(r.NW_E1))
    canvas.label(1, nwell, db.Box(ring.left, ring.bottom, ring.left + taps.NTAP_WIDTH, ring.bottom + taps.NTAP_WIDTH))
    return canvas.cell
