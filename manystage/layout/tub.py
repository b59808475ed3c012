# Isolated tub

from dataclasses import dataclass

import klayout.db as db

from manystage.errors import InputError

from manystage.layout import layers, mos, taps
from manystage.layout import rules as r
from manystage.layout.rules import nm

# between one transistor's bars and the next one's
ROW_GAP = nm(max(r.M1_E, r.MN_E))


@dataclass
class Tub:
    """A drawn tub, in its own cell's coordinates."""

    devices: dict  # name: mos.Mos
    bulk: db.Box  # Metal1 over the isolated PWell's tap
    well: db.Box  # outer edge of the NWell ring, which is also the nBuLay
    ring: db.Box  # inner edge of the NWell ring
    guard: db.Box  # outer edge of the substrate guard ring
    left: int  # bars run from left to right
    right: int

    def moved(self, v):
        return Tub({name: one.moved(v) for name, one in self.devices.items()}, self.bulk.moved(v), self.well.moved(v),
                   self.ring.moved(v), self.guard.moved(v), self.left + v.x, self.right + v.x)


def wire_columns(nets, devices, left, right, gap=0):
    """An x for each net's Metal3 wire over the tub, clear of drain strips where it meets a gate.

    nets maps each net to its wire width and the devices whose gates it taps; gap is room added
    after each wire beyond the metal spacing.
    """
    found = {}
    edge = left
    for net, (width, gates) in sorted(nets.items()):
        x = r.snap(edge + width // 2, up=True)
        while not all(devices[name].gate_free(x, mos.GATE_PAD_W // 2) for name in gates):
            x += nm(r.GRID)
        if x + width // 2 > right:
            raise InputError(f"the tub has no room for the wire of {net}")
        found[net] = x
        edge = x + width // 2 + nm(r.MN_E) + gap
    return found


def _activ(kit, device):
    return kit.activ(kit.mos(device.model, device.w, device.l, device.ng))


def tub(canvas, kit, nmos, pmos, east=0, apart=()):
    """Stack the NMOS (bottom up) in an isolated PWell and the PMOS above them in the NWell.

    The NWell and nBuLay form one tub, tied through an ntap ring; the PWell inside is tied
    by a ptap strip on its west side, and a substrate ring guards the whole. The bars of
    every transistor span the same columns; east adds room beyond the widest activ. The
    source bars of the NMOS named in apart stop short of the PWell tap.
    """
    widest = max(_activ(kit, device).width() for device in (*nmos, *pmos))

    # place the PWell tap west of the activ, clear of the nearest gate (pSD.j1)
    first_gate = min(kit.shapes(kit.mos(d.model, d.w, d.l, d.ng), layers.GATPOLY).bbox().left
                     - _activ(kit, d).left for d in nmos)
    tap_gap = max(nm(r.ACT_B), nm(r.PSD_D + r.PSD_C1), nm(r.PSD_J1 + r.PSD_C1) - first_gate)
    tap_right = -tap_gap
    tap_left = tap_right - taps.PTAP_WIDTH
    left = tap_right + nm(r.M1_B)
    right = widest + nm(r.NW_D1) + east

    # ring inner edges: NW.f1 from the PWell tap, NW.d1 from the NMOS
    inner_left = tap_left - nm(r.NW_F1)
    inner_right = max(widest + nm(r.NW_D1), right + nm(r.M1_B) - nm(r.NW_E1))
    inner_bottom = 0
    ring_metal = nm(r.NW_E1)  # ring Metal1 ends this far outside the ring's inner edge

    # stack the NMOS in the PWell
    devices = {}
    y = inner_bottom - ring_metal + nm(r.M1_E)
    for device in nmos:
        activ_bottom = y + mos.SOURCE_BAR + mos.SOURCE_GAP
        if not devices:
            activ_bottom = max(activ_bottom, inner_bottom + nm(r.NW_D1))
        source = (left, right) if device.name in apart else (tap_left, right)
        placed = mos.transistor(canvas, kit, device.name, device.model, device.w, device.l, device.ng,
                                0, activ_bottom, left, right, source=source)
        devices[device.name] = placed
        y = placed.footprint.top + ROW_GAP
    top_nmos = max(devices[d.name].activ.top for d in nmos)
    well_bottom = top_nmos + nm(r.NW_D1)

    # stack the PMOS in the NWell, their sources reaching the ring's Metal1 on the west
    y = max(y, well_bottom + nm(r.NW_C1) - mos.SOURCE_BAR - mos.SOURCE_GAP)
    for device in pmos:
        activ_bottom = max(y + mos.SOURCE_BAR + mos.SOURCE_GAP, well_bottom + nm(r.NW_C1))
        placed = mos.transistor(canvas, kit, device.name, device.model, device.w, device.l, device.ng,
                                0, activ_bottom, left, right, source=(inner_left - ring_metal - 1, right))
        devices[device.name] = placed
        y = placed.footprint.top + ROW_GAP
    inner_top = y - ROW_GAP + nm(r.M1_E) + ring_metal

    # draw the PWell tap
    bulk = taps.strip(canvas, kit, "p", db.Box(tap_left, inner_bottom + nm(r.NW_F1), tap_right, well_bottom - nm(r.NW_F1)))
    sources = [devices[d.name].source for d in nmos if d.name not in apart]
    spine = db.Box(tap_left, min(b.bottom for b in sources), tap_right, max(bulk.top, max(b.top for b in sources)))
    canvas.rect(layers.METAL1, spine)

    # draw the NWell ring, the PMOS well and the nBuLay under all of it
    inner = db.Box(inner_left, inner_bottom, inner_right, inner_top)
    band = taps.NTAP_WIDTH + 2 * nm(r.NW_E1)
    outer = inner.enlarged(band, band)
    taps.well_ring(canvas, kit, outer)
    canvas.rect(layers.NWELL, db.Box(inner.left, well_bottom, inner.right, inner.top))
    canvas.rect(layers.NBULAY, outer)

    # guard the tub
    taps.guard_ring(canvas, kit, outer)
    return Tub(devices, bulk, outer, inner, taps.guard_outline(outer), left, right)
