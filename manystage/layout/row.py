# Logic rows

from dataclasses import astuple, dataclass
from itertools import zip_longest

import klayout.db as db

from manystage import topology
from manystage.errors import InputError
from manystage.layout import driver, layers, mos, route, taps
from manystage.layout import rules as r
from manystage.layout.draw import Canvas, centred
from manystage.layout.rules import nm

# The row is tall enough for the widest finger of the logic sizing rules (manystage/size/logic.py),
# 2 um for the NMOS and the PMOS alike.
FINGER = nm(2.0)
# near rail of each kind
RAIL = {topology.NMOS: "vss", topology.PMOS: "vdd"}
# PWell between NWells on different nets
WELL_SPACE = nm(r.NW_B1)
# N+ under a source bar keeps as far from its PMOS as the vdd tie of the driver rows
TIE_GAP = driver.VDD_GAP
# length of a rail's pin
LABEL = nm(2.0)
# a via and its enclosure, the least distance from a cut's centre to the edge of its metal
HALF_CUT = nm(r.V1_A) // 2 + nm(r.V1_C1)
# rows of the cells drawn as a stack, each about as wide as the stack is tall
STACKED = {"select": 5}


@dataclass(frozen=True)
class Frame:
    """Heights in the row, the same for every cell."""

    bottom: int
    vss_top: int
    nmos_top: int
    pmos_bottom: int
    vdd_bottom: int
    top: int

    @property
    def height(self):
        return self.top - self.bottom

    def moved(self, dy):
        return Frame(*(value + dy for value in astuple(self)))


def _up(value, origin):
    """The first track at or above a coordinate."""
    return origin - (origin - value) // route.PITCH * route.PITCH


def _tracks(low, high, origin):
    """Tracks from low to high, both included."""
    first = _up(low, origin)
    return list(range(first, high + 1, route.PITCH)) if first <= high else []


def frame():
    """The row's heights, with both rows of gate pads on tracks."""
    origin = route.ORIGIN[1]

    # The source bars clear the rails by the wide-metal space, so a source on another net
    # can sit above the vss rail or below the vdd rail.
    rail_gap = nm(r.M1_E)
    lowest = taps.PTAP_WIDTH + rail_gap + mos.SOURCE_GAP + mos.SOURCE_BAR + FINGER
    nmos_top = _up(lowest + mos.GATE_CENTRE, origin) - mos.GATE_CENTRE

    # face the drain bars across the wide-metal space
    lowest = nmos_top + 2 * mos.DRAIN_BAR_TOP + nm(r.MN_E)
    pmos_bottom = _up(lowest - mos.GATE_CENTRE, origin) + mos.GATE_CENTRE

    vdd_bottom = pmos_bottom + FINGER + mos.SOURCE_GAP + mos.SOURCE_BAR + rail_gap
    return Frame(0, taps.PTAP_WIDTH, nmos_top, pmos_bottom, vdd_bottom, vdd_bottom + taps.NTAP_WIDTH)


HEIGHT = frame().height
# Stacked rows keep one row's NWell NW.f1 from the substrate ties of the next, and every row
# starts on a track, so its gate and source pads stay on the router's grid.
ROW_PITCH = _up(HEIGHT + nm(r.NW_E1) + nm(r.NW_F1), route.ORIGIN[1])


@dataclass
class Placed:
    """A drawn transistor with its topology and its gate column."""

    device: topology.Mos
    mos: mos.Mos
    gate_x: int

    @property
    def nmos(self):
        return self.device.model == topology.NMOS


@dataclass(frozen=True)
class Strap:
    """A Metal3 strap from a terminal to its rail, with the shapes the router must avoid."""

    net: str
    wire: db.Box
    shapes: tuple  # (metal, box)

    def crosses(self, x, y):
        return self.wire.left < x < self.wire.right and self.wire.bottom < y < self.wire.top


@dataclass(frozen=True)
class Column:
    """An NMOS and the PMOS above it, with the index of their gate, before they are drawn."""

    gate: int
    members: list
    devices: list
    gate_x: int
    x0: int
    x1: int


def _columns(cell, gates):
    """Pairs of an NMOS and the PMOS above it, gate by gate along the row, with the gate's index."""
    columns = []
    for index, (_, names) in enumerate(gates):
        members = [cell.device(name) for name in names]
        nmos = [m for m in members if m.model == topology.NMOS]
        pmos = [m for m in members if m.model == topology.PMOS]
        columns += [(index, pair) for pair in zip_longest(nmos, pmos)]
    return columns


def _check(cell, sized, kit):
    """Refuse a cell the row cannot hold."""
    listed = sorted(name for _, names in cell.gates for name in names)
    if not listed:
        raise InputError(f"{cell.name}: no gates listed, so it is not a logic row")
    if listed != sorted(m.name for m in cell.devices):
        raise InputError(f"{cell.name}: its gates must list every device exactly once")
    for m in cell.devices:
        if m.model == topology.NMOS and m.body != "vss":
            raise InputError(f"{cell.name}: {m.name} has its body on {m.body}, but the row holds every NMOS on vss")
        if m.model == topology.PMOS and m.body == "vss":
            raise InputError(f"{cell.name}: {m.name} has its body on vss, which no NWell can be")
        device = mos.sized(m, sized)
        _, finger = mos.activ_size(kit, device.model, device.w, device.l, device.ng)
        if finger > FINGER:
            raise InputError(f"{cell.name}: {m.name} has fingers {finger / 1000:g} um wide,"
                             f" more than the row's {FINGER / 1000:g} um")


def _strips(placed):
    """The Metal2 columns from the drain fingers up to the drain bar."""
    activ, bar = placed.activ, placed.drain
    half = mos.DRAIN_COLUMN // 2
    return [db.Box(x - half, min(activ.bottom, bar.bottom), x - half + mos.DRAIN_COLUMN, max(activ.top, bar.top))
            for x in placed.drains]


def _source_pad(canvas, one, xs):
    """A Metal2 pad over a Via1 on the source bar, on a track clear of the drain strips."""
    bar, activ = one.mos.source, one.mos.activ
    half = mos.GATE_PAD_H // 2
    if one.nmos:
        low, high = bar.bottom + HALF_CUT, activ.bottom - nm(r.MN_B) - half
    else:
        low, high = activ.top + nm(r.MN_B) + half, bar.top - HALF_CUT
    ys = _tracks(low, high, route.ORIGIN[1])
    if not ys or not xs:
        raise InputError(f"{one.device.name}: no track for a pad on its source bar")
    middle = bar.center()
    x = min(xs, key=lambda value: (abs(value - middle.x), value))
    y = min(ys, key=lambda value: (abs(value - middle.y), value))
    canvas.rect(layers.VIA1, centred(x, y, nm(r.V1_A), nm(r.V1_A)))
    return canvas.rect(layers.METAL2, centred(x, y, mos.GATE_PAD_W, mos.GATE_PAD_H))


def _span_tracks(box, half):
    """Tracks along x where a cut of that half width stays inside the box."""
    return _tracks(box.left + half, box.right - half, route.ORIGIN[0])


def _strap(canvas, net, box, tracks, rail, straps, name):
    """A Metal3 strap from a Metal2 box straight to a rail, on the first track no other strap holds."""
    half = route.HALF_PAD
    y = box.center().y
    for x in sorted(tracks, reverse=rail.bottom > y):
        wire = db.Box(x - half, min(y - half, rail.bottom), x + half, max(y + half, rail.top))
        if not any(wire.enlarged(route.SPACE, 0).overlaps(other.wire) for other in straps):
            break
    else:
        raise InputError(f"{name}: no free track for a strap to {net}")
    head = canvas.via(2, 3, centred(x, y, route.PAD, route.PAD))
    foot = canvas.via(1, 3, db.Box(x - half, rail.bottom, x + half, rail.top))
    canvas.rect(layers.METAL3, wire)
    return Strap(net, wire, ((3, wire), (2, canvas.pad(2, head)), (2, canvas.pad(2, foot))))


def _spans(kit, cell, sized, gates):
    """The columns of a row of those gates west to east, each pair east of its gate column, and the east edge."""
    columns = []
    ox = route.ORIGIN[0]
    gate_x = _up(driver.GATE_SIDE, ox)
    well = None  # body net and east edge of the last PMOS
    for index, pair in _columns(cell, gates):
        members = [m for m in pair if m is not None]
        devices = [mos.sized(m, sized) for m in members]
        widths = [mos.activ_size(kit, d.model, d.w, d.l, d.ng)[0] for d in devices]
        x0 = gate_x + driver.GATE_SIDE

        # move a PMOS on another body net clear of the last one's NWell
        pmos = pair[1]
        if pmos is not None and well is not None and well[0] != pmos.body:
            least = well[1] + 2 * nm(r.NW_E1) + WELL_SPACE
            if x0 < least:
                gate_x = _up(least - driver.GATE_SIDE, ox)
                x0 = gate_x + driver.GATE_SIDE

        x1 = x0 + max(widths)
        columns.append(Column(index, members, devices, gate_x, x0, x1))
        if pmos is not None:
            well = (pmos.body, x0 + widths[-1])
        gate_x = _up(x1 + driver.GATE_SIDE, ox)
    return columns, gate_x


def _split(kit, cell, sized, count):
    """The listed gates in count runs, one for each row, cut where the widest row is narrowest."""
    gates = list(cell.gates)
    if not 1 <= count <= len(gates):
        raise InputError(f"{cell.name}: {len(gates)} gates cannot fill {count} rows")
    if count == 1:
        return [gates]

    # measure each gate's start along one long row
    columns, right = _spans(kit, cell, sized, gates)
    starts = {}
    for column in columns:
        starts.setdefault(column.gate, column.gate_x)
    edges = [starts[k] for k in range(len(gates))] + [right]

    # best[rows, end]: the narrowest widest row for the first end gates in that many rows, and its last cut
    total = len(gates)
    best = {(0, 0): (0, None)}
    for rows in range(1, count + 1):
        for end in range(rows, total - (count - rows) + 1):
            best[rows, end] = min((max(best[rows - 1, cut][0], edges[end] - edges[cut]), cut)
                                  for cut in range(rows - 1, end) if (rows - 1, cut) in best)

    # walk back from the last gate
    cuts = [total]
    for rows in range(count, 0, -1):
        cuts.append(best[rows, cuts[-1]][1])
    cuts.reverse()
    return [gates[a:b] for a, b in zip(cuts, cuts[1:])]


def _place(canvas, kit, cell, sized, gates, rows):
    """Draw a row of those gates; returns the placed transistors and the east edge."""
    placed = []
    columns, right = _spans(kit, cell, sized, gates)
    for column in columns:
        span = (column.gate_x - mos.GATE_PAD_W // 2, column.x1)
        for m, d in zip(column.members, column.devices):
            nmos = m.model == topology.NMOS
            height = mos.activ_size(kit, d.model, d.w, d.l, d.ng)[1]
            y = rows.nmos_top - height if nmos else rows.pmos_bottom
            drawn = mos.transistor(canvas, kit, d.name, d.model, d.w, d.l, d.ng, column.x0, y, column.x0, column.x1,
                                   mirror=not nmos, gate=span)
            placed.append(Placed(m, drawn, column.gate_x))
    return placed, right


def _wells(canvas, cell, placed, rows, right):
    """Put each run of PMOS on one body net in an NWell of its own and tie it to that net.

    A well on vdd is tied by a strip under the vdd rail. A well on another net (en) is tied
    by N+ under the source bars of its PMOS whose source is on that net.
    """
    runs = []
    for one in placed:
        if one.nmos:
            continue
        if runs and runs[-1][0] == one.device.body:
            runs[-1][1].append(one)
        else:
            runs.append((one.device.body, [one]))
    if not runs:
        runs = [("vdd", [])]

    enclosure = nm(r.NW_E1)
    for k, (net, members) in enumerate(runs):
        left = -enclosure if k == 0 else members[0].mos.activ.left - enclosure
        east = right + enclosure if k == len(runs) - 1 else members[-1].mos.activ.right + enclosure
        canvas.rect(layers.NWELL, db.Box(left, rows.pmos_bottom - nm(r.NW_C1), east, rows.top + enclosure))
        if net == "vdd":
            taps.well_tie(canvas, db.Box(left + enclosure, rows.vdd_bottom, east - enclosure, rows.top))
            continue
        feeds = [one.mos for one in members if one.device.source == net]
        if not feeds:
            raise InputError(f"{cell.name}: the NWell on {net} needs a PMOS with its source on {net} to tie it")
        for drawn in feeds:
            taps.well_tie(canvas, db.Box(drawn.activ.left, drawn.activ.top + TIE_GAP, drawn.activ.right, drawn.source.top))


def _spine(canvas, net, x, rails):
    """A Metal3 strap up the block on a track, with a via stack down to each rail of its net."""
    half = route.HALF_PAD
    wire = db.Box(x - half, min(rail.bottom for rail in rails), x + half, max(rail.top for rail in rails))
    canvas.rect(layers.METAL3, wire)
    feet = [canvas.via(1, 3, db.Box(x - half, rail.bottom, x + half, rail.top)) for rail in rails]
    return Strap(net, wire, ((3, wire), *((2, canvas.pad(2, foot)) for foot in feet)))


def generate(layout, kit, sizing, name):
    cell = topology.cell(name)
    count = STACKED.get(name, 1)
    sized = sizing["cells"][name]
    _check(cell, sized, kit)
    canvas = Canvas(layout, layout.create_cell(name))

    # place each run of gates in its own row, the first row at the bottom
    frames = []
    placed_rows = []
    ends = []
    for index, gates in enumerate(_split(kit, cell, sized, count)):
        frames.append(frame().moved(index * ROW_PITCH))
        placed, end = _place(canvas, kit, cell, sized, gates, frames[-1])
        placed_rows.append(placed)
        ends.append(end)

    # Leave two tracks east of the longest row for the spines that join the rails of a stack.
    right = max(ends) + (2 * route.PITCH if len(frames) > 1 else 0)

    # draw the rails and the wells
    rails_rows = []
    for placed, heights in zip(placed_rows, frames):
        vss = taps.strip(canvas, kit, "p", db.Box(0, heights.bottom, right, heights.vss_top))
        vdd = canvas.rect(layers.METAL1, db.Box(0, heights.vdd_bottom, right, heights.top))
        _wells(canvas, cell, placed, heights, right)
        rails_rows.append({"vss": vss, "vdd": vdd})

    # join the sources on the near rail, and sort the gates and drains into pins and strapped terminals
    pins = []  # (net, Metal2 box)
    fixed = []  # (metal, box, net)
    strapped = []  # (net, Metal2 box, tracks, rails, device name)
    sources = []  # (placed transistor, rails)
    for placed, rails in zip(placed_rows, rails_rows):
        vss, vdd = rails["vss"], rails["vdd"]
        for one in placed:
            m, drawn = one.device, one.mos
            bar = drawn.source
            if m.source == RAIL[m.model] and one.nmos:
                canvas.rect(layers.METAL1, db.Box(bar.left, vss.top - 1, bar.right, bar.bottom + 1))
            elif m.source == RAIL[m.model]:
                canvas.rect(layers.METAL1, db.Box(bar.left, bar.top - 1, bar.right, vdd.bottom + 1))
            else:
                sources.append((one, rails))
            pad = mos.tap_gate(canvas, drawn, one.gate_x, 2)
            terminals = ((m.gate, pad, [one.gate_x]), (m.drain, drawn.drain, _span_tracks(drawn.drain, route.HALF_PAD)))
            for net, box, tracks in terminals:
                if net in rails:
                    strapped.append((net, box, tracks, rails, m.name))
                else:
                    pins.append((net, box))
            fixed += [(2, strip, m.drain) for strip in _strips(drawn)]

    # Tie a gate or a drain on a rail to that rail through a Metal3 strap. Only the feedback
    # pair of the schmitt cell has them.
    straps = []
    for net, box, tracks, rails, device_name in strapped:
        fixed.append((2, box, net))
        straps.append(_strap(canvas, net, box, tracks, rails[net], straps, device_name))

    # join the rails of a stack through a spine for each supply
    if len(frames) > 1:
        for x, net in zip((max(ends), max(ends) + route.PITCH), ("vss", "vdd")):
            straps.append(_spine(canvas, net, x, [rails[net] for rails in rails_rows]))

    # bring the other sources up to pads, where the router can reach them from above
    for one, rails in sources:
        bar = one.mos.source
        tracks = _span_tracks(bar, HALF_CUT)
        free = [x for x in tracks if not any(strap.crosses(x, bar.center().y) for strap in straps)]
        pad = _source_pad(canvas, one, free or tracks)
        net = one.device.source
        if net in rails:
            fixed.append((2, pad, net))
            straps.append(_strap(canvas, net, pad, [pad.center().x], rails[net], straps, one.device.name))
        else:
            pins.append((net, pad))

    # wire every other net through the router
    router = route.Router(db.Box(0, 0, right, frames[-1].top))
    for metal, box, net in fixed + [(metal, box, strap.net) for strap in straps for metal, box in strap.shapes]:
        router.obstacle(metal, box, net)
    for net, box in pins:
        router.pin(net, 2, box)
    try:
        routed = router.route()
    except InputError as error:
        raise InputError(f"{name}: {error}") from None
    routed.draw(canvas)

    # cover every transistor with thick gate oxide
    activ = canvas.region(layers.ACTIV).bbox()
    canvas.rect(layers.THICKGATEOX, activ.enlarged(nm(r.TGO_A), nm(r.TGO_A)))

    # label the bottom row's rails at their west ends, every other port on its westmost pin
    for net, rail in rails_rows[0].items():
        canvas.label(1, net, db.Box(rail.left, rail.bottom, rail.left + LABEL, rail.top))
    for port in cell.ports:
        if port in RAIL.values():
            continue
        found = sorted((box for net, box in pins if net == port), key=lambda box: (box.left, box.bottom))
        if not found:
            raise InputError(f"{name}: port {port} reaches no gate, drain or source")
        canvas.label(2, port, found[0])
    return canvas.cell
