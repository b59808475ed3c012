# Layout rules

The kit's DRC deck does not ask for dummy rings around MIM arrays or guard rings around tubs, so the project checks them with its own script, `rules/rings.py`. A layout that loses either ring must fail here even when the kit's DRC is clean.

## Running the check

Run it from the repository root with the kit installed (`PDK_ROOT` set):

```
python3 rules/rings.py build/gds/doubler_stage.gds
```

The top cell is the file's single top cell. Pass `--top NAME` when the file holds several. Pass `--require-mim` or `--require-tub` when the cell must contain capacitor units or tubs, so that a layout which lost them fails instead of passing with nothing to check.

Each violation is printed with its rule name and its place in micrometres in the top cell's own coordinates, followed by a summary line.

| Exit status | Meaning |
| --- | --- |
| 0 | Clean |
| 1 | One or more violations |
| 2 | The GDS is missing or unreadable, the top cell cannot be chosen, or the kit's layer table cannot be read |
| 3 | Internal error, the layout was not checked |

From Python, `check(layout, top)` returns the list of violations for a `klayout.db.Layout` and a top cell (a cell, its index or its name).

## Rules

| Rule | Requirement |
| --- | --- |
| RING.dummy | Every active MIM unit has a unit of exactly its size at its pitch on all eight sides (left, right, below, above and the four diagonals). |
| RING.guard | Every tub lies in the hole of a closed ring of p+ substrate tap, and the tap is covered by a closed Metal1 ring carrying contacts. |

A MIM unit is one merged MIM polygon. It is a dummy when its top plate (MIM, Vmim and TopMetal1) and its bottom plate (the Metal5 under it) are on the same net through Metal1 to TopMetal2 and their vias. Every other unit is active. Because the units on the border of an array are then the only ones without eight neighbours, they must all be dummies.

The pitch of an active unit is the distance to the nearest unit of the same size in its own row (horizontal) and its own column (vertical). A dummy placed at any other spacing therefore leaves the unit short of a neighbour on the far side.

A tub is one merged nBuLay polygon over at least one gate, together with every NWell it touches, with holes filled, so that the isolated p-well and its own body taps count as part of the tub. The kit's ntap1 PCell draws nBuLay around its own Activ, which is why nBuLay with no gate over it is not a tub. The substrate tap is Activ with pSD and outside every NWell.

## Notes

A TopVia1 drawn over MIM is taken as a Vmim, as the kit's LVS deck does. It lands on the top plate and never connects the Metal5 under the MIM.

When a ring is open, the check bridges the gap by growing and shrinking the tap in steps up to 32 um and reports each filled gap. A ring that cannot be closed this way is reported once, at the centre of the tub.

Note that the kit's ptap1 PCell stops its Metal1 0.21 um short of each end of the strip. A guard ring built from butted ptap1 strips therefore needs Metal1 added at the corners, or it fails RING.guard with an open Metal1 ring.

Layer numbers are read from the kit's `sg13g2.lyp` at run time.

# Antenna step

signoff runs the kit's DRC rules with the antenna rules left out, so the project runs them:
`rules/antenna.py` runs the kit's antenna deck through the kit's own runner, `run_drc.py
--antenna_only --density_thr=1`, on each GDS it is given, one run folder a cell.

```
python3 rules/antenna.py --out build/antenna build/gds/inv.gds build/gds/select.gds
```

The top cell is taken from the file's name. The step reads the report database of each run
itself (the runner's verdict is not enough): it needs the sections top-cell, categories and
items, the rules Ant.a, Ant.c, Ant.b_Metal1 and Ant.e_Metal1 among the categories, and a shape
on every item. Each violation is printed with its cell, rule and place in um, in the
coordinates of the cell that holds it, and each cell ends with a line of its verdict.

| Exit status | Meaning |
| --- | --- |
| 0 | Every cell clean |
| 1 | A violation in at least one cell, and every cell checked |
| 2 | At least one cell not checked: no GDS, no runner, a runner exit other than 0 or 1, a report that is missing, empty, garbled or incomplete, or a runner that found violations its report does not list |
