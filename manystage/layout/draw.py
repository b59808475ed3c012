# Drawing primitives

import klayout.db as db

from manystage.errors import InputError

from manystage.layout import layers
from manystage.layout import rules as r
from manystage.layout.rules import nm

# cut layer: (size, space, space inside a large array, enclosure below, enclosure above)
CUTS = {
    layers.CONT: (r.CNT_A, r.CNT_B, r.CNT_B1, r.CNT_C, r.M1_C1),
    layers.VIA1: (r.V1_A, r.V1_B, r.V1_B1, r.V1_C1, r.MN_C1),
    layers.VIA2: (r.VN_A, r.VN_B, r.VN_B1, r.VN_C1, r.MN_C1),
    layers.VIA3: (r.VN_A, r.VN_B, r.VN_B1, r.VN_C1, r.MN_C1),
    layers.VIA4: (r.VN_A, r.VN_B, r.VN_B1, r.VN_C1, r.MN_C1),
    layers.TOPVIA1: (r.TV1_A, r.TV1_B, r.TV1_B, r.TV1_C, r.TV1_D),
}

# a contact array of more than 4 by 4, or a via array of more than 3 by 3, is large
LARGE_ARRAY = {layers.CONT: 4}
LARGE_ARRAY_DEFAULT = 3

MIN_AREA = {1: r.M1_D, 2: r.MN_D, 3: r.MN_D, 4: r.MN_D, 5: r.MN_D, 6: r.TM1_A * r.TM1_A}
MIN_WIDTH = {1: r.M1_A, 2: r.MN_A, 3: r.MN_A, 4: r.MN_A, 5: r.MN_A, 6: r.TM1_A}


def centred(x, y, width, height):
    half_w, half_h = r.snap(width // 2), r.snap(height // 2)
    return db.Box(x - half_w, y - half_h, x - half_w + width, y - half_h + height)


def least_length(area, other):
    """Side in nm that, with the other side (nm), gives at least the area (um2)."""
    need = int(round(area * 1e6))
    return r.snap(-(-need // other), up=True)


def _fit(length, size, space, enclosure):
    """Count and first offset of cuts along one side, kept on the grid."""
    room = length - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        return 0, 0
    used = count * size + (count - 1) * space
    return count, enclosure + r.snap((room - used) // 2)


class Canvas:
    """One cell of a layout, with the kit's cells at hand."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, layer):
        return self.layout.layer(*layer)

    def rect(self, layer, shape):
        self.cell.shapes(self.index(layer)).insert(shape)
        return shape

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def place(self, device, x, y):
        """Place a kit cell with its origin at (x, y)."""
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(x, y))))

    def insert(self, block, shift):
        """Place another canvas's cell, moved by a vector."""
        self.cell.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(shift)))

    def cuts(self, layer, area, enclosure=0, minimum=1):
        """Fill a box with cuts kept the enclosure inside it; returns how many were drawn."""
        size, space, wide_space, _, _ = (nm(value) for value in CUTS[layer])
        large = LARGE_ARRAY.get(layer, LARGE_ARRAY_DEFAULT)
        columns, x0 = _fit(area.width(), size, space, nm(enclosure))
        rows, y0 = _fit(area.height(), size, space, nm(enclosure))
        if columns > large and rows > large:
            columns, x0 = _fit(area.width(), size, wide_space, nm(enclosure))
            x_pitch = size + wide_space
        else:
            x_pitch = size + space
        y_pitch = size + space
        if columns * rows < minimum:
            raise InputError(f"no room for {minimum} cuts of {layer} in {area}")
        for i in range(columns):
            for j in range(rows):
                x = area.left + x0 + i * x_pitch
                y = area.bottom + y0 + j * y_pitch
                self.rect(layer, db.Box(x, y, x + size, y + size))
        return columns * rows

    def via(self, lower, upper, area, grow="y", minimum=1):
        """Join two metals through a box, with a pad on every metal from one to the other."""
        for index in range(lower, upper + 1):
            self.rect(layers.metal(index), self.pad(index, area, grow))
        for index in range(lower, upper):
            cut = layers.CUTS[index - 1]
            _, _, _, below, above = CUTS[cut]
            self.cuts(cut, area, max(below, above), minimum)
        return area

    def pad(self, metal, area, grow="y"):
        """The box grown along one axis until it meets the metal's least area and width."""
        width = max(area.width(), nm(MIN_WIDTH[metal]))
        height = max(area.height(), nm(MIN_WIDTH[metal]))
        need = MIN_AREA[metal] * 1e6
        if width * height < need:
            if grow == "y":
                height = r.snap(int(-(-need // width)), up=True)
            else:
                width = r.snap(int(-(-need // height)), up=True)
        if width == area.width() and height == area.height():
            return area
        left = area.left - r.snap((width - area.width()) // 2, up=True)
        bottom = area.bottom - r.snap((height - area.height()) // 2, up=True)
        return db.Box(left, bottom, left + width, bottom + height)

    def label(self, metal, text, shape):
        """Name a net on a metal: a pin shape over the box and a text at its centre."""
        self.rect(layers.pin(metal), shape)
        centre = shape.center()
        self.cell.shapes(self.index(layers.label(metal))).insert(db.Text(text, db.Trans(centre.x, centre.y)))
