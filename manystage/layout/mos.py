# Transistors with their straps

from dataclasses import dataclass, field

import klayout.db as db

from manystage.errors import InputError

from manystage.layout import layers
from manystage.layout import rules as r
from manystage.layout.draw import centred, least_length
from manystage.layout.rules import nm

# Drain columns are widened to hold Via1 with its end-cap enclosure on every side.
DRAIN_COLUMN = nm(r.V1_A + 2 * r.V1_C1)
# poly strap over the finger ends, one contact high
GATE_STRAP = nm(r.CNT_A + 2 * r.CNT_D)
# Metal2 pad under a gate via: the drain column's width, long enough for Mn.d
GATE_PAD_H = DRAIN_COLUMN
GATE_PAD_W = least_length(r.MN_D, GATE_PAD_H)
# bars that collect the sources (Metal1) and drains (Metal2); a drain bar is tall enough
# for three rows of Via2
SOURCE_BAR = nm(1.0)
DRAIN_BAR = nm(1.2)
SOURCE_GAP = nm(r.M1_E)

# heights above the activ's top edge, in the unmirrored frame
STRAP_BOTTOM = nm(r.GAT_C)
GATE_CENTRE = STRAP_BOTTOM + GATE_STRAP // 2
DRAIN_BAR_BOTTOM = GATE_CENTRE + GATE_PAD_H // 2 + nm(r.MN_E)
DRAIN_BAR_TOP = DRAIN_BAR_BOTTOM + DRAIN_BAR


@dataclass(frozen=True)
class Device:
    """A transistor as sized: total width, length and fingers."""

    name: str
    model: str
    w: float
    l: float
    ng: int


@dataclass
class Mos:
    """A placed transistor: boxes of its terminals in the cell's coordinates."""

    name: str
    activ: db.Box
    gate: db.Box  # Metal1 over the gate contacts
    source: db.Box  # Metal1 bar
    drain: db.Box  # Metal2 bar
    footprint: db.Box
    drains: list = field(default_factory=list)  # x centres of the drain strips on Metal2

    def moved(self, v):
        return Mos(self.name, self.activ.moved(v), self.gate.moved(v), self.source.moved(v), self.drain.moved(v),
                   self.footprint.moved(v), [x + v.x for x in self.drains])

    def gate_free(self, x, half_width):
        """Whether a pad of that half width at x keeps Mn.b to every drain strip."""
        reach = half_width + DRAIN_COLUMN // 2 + nm(r.MN_B)
        return all(abs(x - strip) >= reach for strip in self.drains)


def sized(transistor, sizing_cell):
    """The Device of a topology transistor at its size in one cell's sizing."""
    entry = sizing_cell["devices"][transistor.name]
    return Device(transistor.name, transistor.model, entry["w_um"], entry["l_um"], entry["ng"])


def activ_size(kit, model, w, l, ng):
    activ = kit.activ(kit.mos(model, w, l, ng))
    return activ.width(), activ.height()


def transistor(canvas, kit, name, model, w, l, ng, x, y, left, right, mirror=False,
               gate=None, source=None):
    """Draw the kit transistor with its activ's lower left at (x, y).

    Unmirrored, the gate strap lies above the activ with the Metal2 drain bar above it, and
    the Metal1 source bar lies below; mirror turns that upside down. The drain bar runs
    from left to right; gate and source give other spans (left, right) for their bars.
    """
    device = kit.mos(model, w, l, ng)
    activ = kit.activ(device)
    width, height = activ.width(), activ.height()
    turn = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, db.Vector(x, y + height if mirror else y))
    gate = gate or (left, right)
    source = source or (left, right)
    left, right = left - x, right - x

    def draw(layer, box):
        return canvas.rect(layer, turn * box)

    # place the kit cell with its activ at the local origin
    shift = db.Vector(-activ.left, -activ.bottom)
    canvas.cell.insert(db.CellInstArray(device.cell_index(), turn * db.Trans(shift)))
    columns = sorted((p.bbox().moved(shift) for p in kit.shapes(device, layers.METAL1).each()), key=lambda b: b.left)
    fingers = sorted((p.bbox().moved(shift) for p in kit.shapes(device, layers.GATPOLY).each()), key=lambda b: b.left)

    # run the sources down into the source bar
    source_top = -SOURCE_GAP
    source_bar = draw(layers.METAL1, db.Box(source[0] - x, source_top - SOURCE_BAR, source[1] - x, source_top))
    for column in columns[0::2]:
        draw(layers.METAL1, db.Box(column.left, source_top - 1, column.right, column.bottom + 1))

    # widen the drains and take them up to the drain bar on Metal2
    drain_bar = draw(layers.METAL2, db.Box(left, height + DRAIN_BAR_BOTTOM, right, height + DRAIN_BAR_TOP))
    strips = []
    # A narrow finger's drain column is widened further to reach the Metal1 area (M1.d).
    metal1_width = max(DRAIN_COLUMN, least_length(r.M1_D, height))
    for column in columns[1::2]:
        middle = column.center().x
        half = DRAIN_COLUMN // 2
        metal1 = draw(layers.METAL1, db.Box(middle - metal1_width // 2, 0, middle - metal1_width // 2 + metal1_width, height))
        canvas.cuts(layers.VIA1, metal1, r.V1_C1)
        draw(layers.METAL2, db.Box(middle - half, 0, middle - half + DRAIN_COLUMN, height + DRAIN_BAR_TOP))
        strips.append(x + middle)

    # tie the fingers with a poly strap and contact it
    strap = db.Box(fingers[0].left, fingers[0].top, fingers[-1].right, fingers[0].top + GATE_STRAP)
    canvas.cuts(layers.CONT, draw(layers.GATPOLY, strap), r.CNT_D)
    contacts = strap.enlarged(-nm(r.CNT_D), -nm(r.CNT_D))
    gate_bar = draw(layers.METAL1, db.Box(min(gate[0] - x, contacts.left - nm(r.M1_C1)), contacts.bottom - nm(r.M1_C1),
                                          max(gate[1] - x, contacts.right + nm(r.M1_C1)), contacts.top + nm(r.M1_C1)))

    activ_box = turn * db.Box(0, 0, width, height)
    footprint = source_bar + drain_bar + gate_bar + activ_box
    return Mos(name, activ_box, gate_bar, source_bar, drain_bar, footprint, strips)


def tap_gate(canvas, mos, x, metal):
    """Take the gate up to a metal at x, through a Metal2 pad clear of the drain strips."""
    if not mos.gate_free(x, GATE_PAD_W // 2):
        raise InputError(f"{mos.name}: a gate via at x={x} would touch a drain strip")
    centre = mos.gate.center().y
    pad = centred(x, centre, GATE_PAD_W, GATE_PAD_H)
    canvas.rect(layers.METAL2, pad)
    cut = centred(x, centre, nm(r.V1_A), nm(r.V1_A))
    canvas.rect(layers.VIA1, cut)
    if metal > 2:
        canvas.rect(layers.VIA2, cut)
        canvas.via(3, metal, pad, grow="x")
    return pad


def tap_drain(canvas, mos, x, width, metal, minimum=1):
    """Take the drain bar up to a metal over a column of that width at x."""
    bar = mos.drain
    area = db.Box(x - width // 2, bar.bottom, x - width // 2 + width, bar.top)
    canvas.via(2, metal, area, minimum=minimum)
    return area
