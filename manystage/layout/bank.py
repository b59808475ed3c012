# Capacitor banks

from dataclasses import dataclass, field

import klayout.db as db

from manystage.errors import InputError
from manystage.layout import layers
from manystage.layout import rules as r
from manystage.layout.draw import centred
from manystage.layout.rules import nm

# Metal5 plates of neighbouring columns are on different nets and wide (Mn.f)
GAP = nm(max(r.MIM_B, 2 * r.MIM_C + r.MN_F))
# peak current of one bank's plates, in mA
CURRENT = 4.0
# buses that gather the columns of one net, on Metal3 (near) and Metal4 (far)
BUS = r.wire(CURRENT, r.JMAX_MN)
BUS_GAP = nm(1.0)
# Metal4 under each column and the escapes of the top plates, wide enough for a Via4 array
STRAP = 2 * BUS
# Metal5 island in the top gap that takes a column's top plate down through TopVia1
ISLAND = nm(r.TV1_A + 2 * r.TV1_C)
# Via4 rows under each unit, from its lower edge
UNIT_VIAS = (nm(1.0), nm(2.0))

PATTERN = "ABBA"


@dataclass
class Column:
    net: str  # "A" or "B"
    units: int
    x: int = 0  # left edge of its MIM


@dataclass
class Bank:
    """A drawn bank, in its own cell's coordinates."""

    columns: list
    rows: int
    unit: tuple  # width and length of the unit in um, as the PCell takes them
    pitch: tuple  # unit pitch (x, y) in nm, the same for dummies
    units: list  # lower left corner of every active MIM, with its net
    top: dict  # net name: (metal, bus box) of the top plates, north of the array
    bottom: dict  # net name: (metal, bus box) of the bottom plates, south of the array
    array: db.Box  # the MIMs, dummies included
    dummies: list = field(default_factory=list)
    vss: list = field(default_factory=list)  # Metal4 pads of the dummy ring

    def moved(self, v):
        columns = [Column(column.net, column.units, column.x + v.x) for column in self.columns]
        return Bank(columns, self.rows, self.unit, self.pitch, [(x + v.x, y + v.y, net) for x, y, net in self.units],
                    {net: (metal, box.moved(v)) for net, (metal, box) in self.top.items()},
                    {net: (metal, box.moved(v)) for net, (metal, box) in self.bottom.items()},
                    self.array.moved(v), [(x + v.x, y + v.y) for x, y in self.dummies], [box.moved(v) for box in self.vss])

    @property
    def outline(self):
        found = self.array
        for _, box in (*self.top.values(), *self.bottom.values()):
            found = found + box
        return found


def full_rows(count_a, count_b):
    """Row counts for which the two banks fill whole ABBA groups of full columns."""
    candidates = range(1, max(count_a, count_b) + 1)
    return [rows for rows in candidates if count_a % rows == 0 and count_b % rows == 0
            and len(arrange(count_a, count_b, rows)) % len(PATTERN) == 0]


def best_rows(count_a, count_b, pitch_x, pitch_y):
    """Rows that give the squarest array, preferring ones whose A and B centroids coincide."""
    def shape(rows):
        columns = len(arrange(count_a, count_b, rows))
        return abs(columns * pitch_x - rows * pitch_y)

    candidates = range(1, max(count_a, count_b) + 1)
    return min(full_rows(count_a, count_b) or candidates, key=lambda rows: (shape(rows), rows))


def arrange(count_a, count_b, rows):
    """Columns in ABBA order, each holding up to rows units of one net."""
    left = {"A": count_a, "B": count_b}
    columns = []
    step = 0
    while left["A"] or left["B"]:
        net = PATTERN[step % len(PATTERN)]
        step += 1
        if left[net]:
            units = min(rows, left[net])
            columns.append(Column(net, units))
            left[net] -= units
    return columns


def centroid(units, net):
    """Mean lower left corner of a net's units, in nm."""
    mine = [(x, y) for x, y, name in units if name == net]
    return (sum(x for x, _ in mine) / len(mine), sum(y for _, y in mine) / len(mine))


@dataclass(frozen=True)
class Plates:
    """One unit as the arrays draw it, in nm."""

    width: int
    height: int
    inset: int  # TopMetal1 inside the MIM
    island_bottom: int  # islands and the end of the top plates, above the highest active MIM
    tm1_end: int
    row_gap: int

    @property
    def pitch(self):
        return self.width + GAP, self.height + self.row_gap


def plates(kit, unit_w, unit_l):
    """The unit's plates and the row gap that can hold the islands taking the top plates down."""
    mim = kit.mim(unit_w, unit_l)
    plate = kit.shapes(mim, layers.MIM).bbox()
    top_plate = kit.shapes(mim, layers.TOPMETAL1).bbox()
    width, height = plate.width(), plate.height()
    inset = top_plate.left - plate.left
    enclosure = nm(r.MIM_C)
    if width + 2 * enclosure > nm(r.SLT_C):
        raise InputError(f"a {unit_w:g} um unit needs slits in its Metal5 (Slt.c), which the banks do not draw")
    island_bottom = enclosure + nm(r.MN_F)
    tm1_end = island_bottom + ISLAND - nm(r.TV1_C) + nm(r.TV1_D)
    row_gap = max(GAP, tm1_end + nm(r.MIM_E), tm1_end + nm(r.TM1_B) - inset,
                  island_bottom + ISLAND + nm(r.MN_F) + enclosure)
    return Plates(width, height, inset, island_bottom, tm1_end, row_gap)


def join_column(canvas, unit, column, pitch_y, active_top):
    """Join the plates of a column whose first unit sits one pitch up.

    Returns the Metal4 strap under the column, from the array's bottom edge, which is left
    undrawn, and the island its top plates come down to.
    """
    enclosure = nm(r.MIM_C)
    width, inset = unit.width, unit.inset
    first = pitch_y
    last = column.units * pitch_y + unit.height
    canvas.rect(layers.METAL5, db.Box(column.x - enclosure, first - enclosure, column.x + width + enclosure, last + enclosure))
    centre = column.x + width // 2
    strap = db.Box(centre - STRAP // 2, 0, centre + STRAP // 2, last)

    # drop the bottom plate to a Metal4 strap under the column
    for row in range(column.units):
        y = (row + 1) * pitch_y
        canvas.cuts(layers.VIA4, db.Box(strap.left, y + UNIT_VIAS[0], strap.right, y + UNIT_VIAS[1]), r.VN_C1)

    # drop the top plate through the top gap to an island
    island = db.Box(column.x + inset, active_top + unit.island_bottom, column.x + width - inset,
                    active_top + unit.island_bottom + ISLAND)
    canvas.rect(layers.TOPMETAL1, db.Box(column.x + inset, first + inset, column.x + width - inset, active_top + unit.tm1_end))
    canvas.rect(layers.METAL5, island)
    canvas.cuts(layers.TOPVIA1, island, r.TV1_C)
    canvas.cuts(layers.VIA4, db.Box(strap.left, island.bottom, strap.right, island.top), r.VN_C1)
    return strap, island


def bank(canvas, kit, unit_w, unit_l, nets, counts, rows=None, far=("B", "B")):
    """Draw two banks of unit cap_cmim as one common-centroid array with its buses.

    nets maps "A" and "B" to (top net, bottom net), and counts gives each one's units.
    far names which of A and B takes the far (Metal4) bus on the top side and on the
    bottom side; the other takes the near one (Metal3). Rows default to the squarest
    common-centroid array. The dummy ring is left to dummy_ring().
    """
    unit = plates(kit, unit_w, unit_l)
    mim = kit.mim(unit_w, unit_l)
    plate = kit.shapes(mim, layers.MIM).bbox()
    height = unit.height
    pitch_x, pitch_y = unit.pitch
    rows = rows or best_rows(counts["A"], counts["B"], pitch_x, pitch_y)
    columns = arrange(counts["A"], counts["B"], rows)

    # place the active units
    units = []
    for index, column in enumerate(columns):
        column.x = (index + 1) * pitch_x
        for row in range(column.units):
            y = (row + 1) * pitch_y
            canvas.place(mim, column.x - plate.left, y - plate.bottom)
            units.append((column.x, y, column.net))
    active_top = rows * pitch_y + height
    array = db.Box(0, 0, (len(columns) + 2) * pitch_x - GAP, active_top + unit.row_gap + height)

    # join the plates of each column
    straps = {}
    for column in columns:
        strap, island = join_column(canvas, unit, column, pitch_y, active_top)
        straps[column.x] = (strap, db.Box(strap.left, island.bottom, strap.right, array.top))

    # gather the columns on buses north and south of the array
    top, bottom = {}, {}
    for side, far_net in zip(("top", "bottom"), far):
        near_net = "A" if far_net == "B" else "B"
        start = array.top + BUS_GAP if side == "top" else array.bottom - BUS_GAP - BUS
        step = BUS + BUS_GAP if side == "top" else -(BUS + BUS_GAP)
        near = db.Box(array.left, start, array.right, start + BUS)
        remote = db.Box(array.left, start + step, array.right, start + step + BUS)
        found = top if side == "top" else bottom
        which = 0 if side == "top" else 1
        found[nets[near_net][which]] = (3, canvas.rect(layers.METAL3, near))
        found[nets[far_net][which]] = (4, canvas.rect(layers.METAL4, remote))
        for column in columns:
            strap, escape = straps[column.x]
            end = near if column.net == near_net else remote
            if side == "top":
                metal = db.Box(escape.left, escape.bottom, escape.right, end.top)
            else:
                metal = db.Box(strap.left, end.bottom, strap.right, strap.top)
            canvas.rect(layers.METAL4, metal)
            if column.net == near_net:
                canvas.cuts(layers.VIA3, db.Box(metal.left, near.bottom, metal.right, near.top), r.VN_C1)

    return Bank(columns, rows, (unit_w, unit_l), (pitch_x, pitch_y), units, top, bottom, array)


def dummy_ring(canvas, kit, bank):
    """Surround the array with dummy units, their plates shorted and tied together."""
    mim = kit.mim(*bank.unit)
    plate = kit.shapes(mim, layers.MIM).bbox()
    top_plate = kit.shapes(mim, layers.TOPMETAL1).bbox()
    width, height = plate.width(), plate.height()
    inset = top_plate.left - plate.left
    enclosure = nm(r.MIM_C)
    array = bank.array
    pitch_x, pitch_y = bank.pitch
    count = len(bank.columns) + 2

    # place the ring
    places = [(i * pitch_x, array.bottom) for i in range(count)]
    places += [(i * pitch_x, array.top - height) for i in range(count)]
    places += [(array.left, (row + 1) * pitch_y) for row in range(bank.rows)]
    places += [(array.right - width, (row + 1) * pitch_y) for row in range(bank.rows)]
    for x, y in places:
        canvas.place(mim, x - plate.left, y - plate.bottom)
    bank.dummies = places

    # join the plates along each side
    sides = [
        db.Box(array.left, array.bottom, array.right, array.bottom + height),
        db.Box(array.left, array.top - height, array.right, array.top),
        db.Box(array.left, array.bottom, array.left + width, array.top),
        db.Box(array.right - width, array.bottom, array.right, array.top),
    ]
    for side in sides:
        canvas.rect(layers.METAL5, side.enlarged(enclosure, enclosure))
        canvas.rect(layers.TOPMETAL1, side.enlarged(-inset, -inset))

    # short top to bottom plates in the gaps
    via = nm(r.TV1_A)
    for x, y in places:
        if x + pitch_x < array.right and y in (array.bottom, array.top - height):
            canvas.rect(layers.TOPVIA1, centred(x + width + GAP // 2, y + height // 2, via, via))
        if x in (array.left, array.right - width) and y + pitch_y < array.top - height:
            canvas.rect(layers.TOPVIA1, centred(x + width // 2, y + (height + pitch_y) // 2, via, via))

    # bring the ring down to Metal4 under its corners
    for x in (array.left, array.right - width):
        for y in (array.bottom, array.top - height):
            pad = canvas.rect(layers.METAL4, centred(x + width // 2, y + height // 2, STRAP, STRAP))
            canvas.cuts(layers.VIA4, pad, r.VN_C1)
            bank.vss.append(pad)
    return bank
