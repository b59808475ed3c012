# Well and substrate taps

import klayout.db as db

from manystage.errors import InputError

from manystage.layout import layers
from manystage.layout import rules as r
from manystage.layout.rules import nm

# ntap1 draws nBuLay 0.24 um around its Activ, which must meet NBL.a on its own
NTAP_WIDTH = nm(1.0)
PTAP_WIDTH = nm(0.78)


def strip(canvas, kit, kind, area):
    """A ptap1 or ntap1 over the box, with Metal1 over all of its Activ."""
    width, length = area.width() / 1000, area.height() / 1000
    device = kit.ptap(width, length) if kind == "p" else kit.ntap(width, length)
    activ = kit.activ(device)
    canvas.place(device, area.left - activ.left, area.bottom - activ.bottom)
    canvas.rect(layers.METAL1, area)
    return area


def well_tie(canvas, area):
    """An N+ tie to the NWell drawn without ntap1, which would bring nBuLay along."""
    canvas.rect(layers.ACTIV, area)
    canvas.cuts(layers.CONT, area, r.CNT_C)
    canvas.rect(layers.METAL1, area)
    return area


def ring(canvas, kit, kind, outer, width):
    """A closed ring of taps inside the outer box, in four strips joined at the corners."""
    inner = outer.enlarged(-width, -width)
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise InputError(f"a tap ring of width {width} does not fit in {outer}")
    strip(canvas, kit, kind, db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
    strip(canvas, kit, kind, db.Box(outer.left, inner.top, outer.right, outer.top))

    # Stop the side strips short of the others, because the PCell spaces its end contacts
    # by its length and butted strips can break Cnt.b; plain tap fills the joints.
    joint = nm(r.CNT_B)
    strip(canvas, kit, kind, db.Box(outer.left, inner.bottom + joint, inner.left, inner.top - joint))
    strip(canvas, kit, kind, db.Box(inner.right, inner.bottom + joint, outer.right, inner.top - joint))
    for x0, x1 in ((outer.left, inner.left), (inner.right, outer.right)):
        for y0, y1 in ((inner.bottom, inner.bottom + joint), (inner.top - joint, inner.top)):
            fill = db.Box(x0, y0, x1, y1)
            canvas.rect(layers.ACTIV, fill)
            canvas.rect(layers.METAL1, fill)
            if kind == "p":
                canvas.rect(layers.PSD, fill.enlarged(nm(r.PSD_C1), 0))
    return inner


def guard_outline(around):
    """Outer edge of the guard ring around an NWell box, at NW.f1 (and NBL.f) from it."""
    gap = nm(max(r.NW_F1, r.NBL_F))
    return around.enlarged(gap + PTAP_WIDTH, gap + PTAP_WIDTH)


def guard_ring(canvas, kit, around):
    """A closed substrate ring around an NWell box, Metal1 over all of it."""
    outer = guard_outline(around)
    ring(canvas, kit, "p", outer, PTAP_WIDTH)
    return outer


def well_ring(canvas, kit, outer):
    """An NWell ring inside the outer box with an ntap ring down its middle; returns the ring's inner box."""
    band = NTAP_WIDTH + 2 * nm(r.NW_E1)
    inner = outer.enlarged(-band, -band)
    well = db.Region(outer) - db.Region(inner)
    canvas.cell.shapes(canvas.index(layers.NWELL)).insert(well)
    enclosure = nm(r.NW_E1)
    ring(canvas, kit, "n", outer.enlarged(-enclosure, -enclosure), NTAP_WIDTH)
    return inner
