# Layout generators

The generators draw each cell from `manystage/topology.py` and the sizing file, with the kit's SG13_dev PCells for every device and our own geometry for straps, taps, wells and wiring. Rule values come from `rules.py`, which cites the section of the kit's layout rules for each one.

## doubler_stage

The pump bank (cp1 and cp2) sits at the origin. The tub of switches and the boost bank (cp3 and cp4) sit above it, and the drivers run in one row below it.

Each bank pair is one array of 20 x 20 um cap_cmim units in columns ordered ABBA, so the two banks share a centroid. The rows are chosen to give the squarest such array. A complete ring of dummy units surrounds the array, with both plates tied to vss. The top plates leave the array through the north dummy row and the bottom plates through the south one, on Metal4 straps that end on buses (Metal3 for the nearer bus, Metal4 for the farther).

The tub holds the switch transistors in one stack. The NMOS sit in the isolated PWell over nBuLay, tied to `in` by a ptap strip. The PMOS sit in the NWell, which an ntap ring ties to `out`. A closed ptap guard ring on vss surrounds the tub. The tub's nets run on vertical Metal3 wires, down to the pump bank's buses and up to the boost bank's.

Each phase is a chain of two inverters between a ptap rail on vss and an NWell tie on vdd. The last inverter's output rises straight to its bank's bottom-plate bus. A Metal4 trunk on the west side ties the driver rail, the guard ring and both dummy rings to vss. One ThickGateOx shape covers all the transistors.

## spdt

The two coupling capacitors sit in one row at the origin, the set-reset latch in a row below it, and the tub east of both. You build it with `python3 -m manystage.layout spdt`, which writes `build/gds/spdt.gds` and its picture.

Each coupling capacitor is one cap_cmim unit of the project's unit size (20 x 20 um). They are placed in the order the netlist lists them, cp on the west and cq on the east. A complete ring of dummy units surrounds the row, with both plates tied to vss, as in the banks of doubler_stage. The top plates (h and x) leave through the north dummy row on Metal4 and turn east to the tub on two Metal4 wires. The westmost plate takes the higher wire, so that no wire crosses the rise of the other. The bottom plates (q and qb) run south on Metal4 straps straight onto the latch outputs.

The latch is one row between a ptap rail on vss and an NWell tie on vdd, without nBuLay. The NMOS sit on the substrate and the two PMOS above them, with a Metal3 gate column west of every transistor. The west half holds mn_reset and the inverter mn_q and mp_q, which all drive q. The east half holds the inverter mn_qb and mp_qb, then mn_set, which all drive qb. The q drain bar continues east on Metal2 to the gate column of the east inverter. The gate column of the west inverter runs up to a Metal3 crossover along the top of the row, which meets the Metal4 rise of qb through Via3. Each output rises on Metal4 just east of its half, under its capacitor's strap. The gate columns of mn_reset and mn_set come down to the bottom edge as the ports reset and set.

The tub is drawn by the same code as in doubler_stage. The NMOS sit in the isolated PWell over nBuLay, which a ptap strip ties to vl. They are stacked from the bottom with the diode string first (mn_s5 up to mn_s1), then mn_h, mn_x and mn_o. The source bars of mn_s1 to mn_s4 stop short of the ptap strip because they carry s1 to s4. The PMOS (mp_h, mp_x and mp_o) sit above them in the NWell, which the ntap ring ties to vh. A closed ptap guard ring on vss surrounds the tub, with its foot level with the latch's vss rail. Every other net of the tub (h, x, out and s1 to s4) runs on its own vertical Metal3 wire, 0.5 um wide, with vias where it meets a terminal.

The latch's vss rail continues east on Metal1 to the guard ring, and a Metal4 strap joins the south-east corner of the dummy ring to the guard ring. One ThickGateOx shape covers all the transistors.

### spdt ports

| Port | Metal | Place |
| --- | --- | --- |
| set, reset | Metal3 | bottom edge, below the gate columns of mn_set and mn_reset |
| vh | Metal1 | ntap ring of the tub, south-west corner |
| vl | Metal1 | ptap strip of the isolated PWell, inside the tub |
| out | Metal3 | top of its wire, at the north edge of the tub's guard ring |
| vdd | Metal1 | latch row, west end of the upper rail |
| vss | Metal1 | latch row, west end of the lower rail |

### Checking spdt

The cell must pass the kit's DRC and Magic LVS through signoff, and the project's ring check:

```
signoff run signoff/spdt.toml --only drc,lvs
python3 rules/rings.py build/gds/spdt.gds --require-mim --require-tub
```

`tests/test_layout.py` builds the cell and checks the labels, repeatable output and the rings. It also checks that the row holds exactly two active units, one for each coupling capacitor, and that a capacitor of more than one unit is refused.

## Logic cells and clkgen

The 3.3 V logic cells (inv, nand2, nor2, invg, nor2g, delay, schmitt and dffr) and the clock generator clkgen are drawn by one generator, `row.py`. Each cell is a single row between a Metal1 vss rail on a ptap strip at the bottom and a Metal1 vdd rail at the top. The NMOS sit on the substrate. The PMOS sit in an NWell without nBuLay along the top of the row, and an N+ tie under the vdd rail ties the well to vdd. One ThickGateOx shape covers all the transistors. You build a cell with `python3 -m manystage.layout clkgen` (or the name of a logic cell), which writes `build/gds/clkgen.gds` and its picture.

Every cell has the same row height, 13.27 um from the bottom of the vss rail to the top of the vdd rail. It is set by the widest finger that the logic sizing rules use (2 um, for the NMOS and the PMOS alike), and a cell whose sizing has a wider finger is refused with `InputError`. The NMOS are aligned at their top edges and the PMOS at their bottom edges, so that every gate pad of a kind lies on one track of the router's grid.

The gates are placed west to east in the order that `manystage/topology.py` lists them. Within a gate, each NMOS is paired with the PMOS above it, in the order listed, and every pair has a gate column on its west side. Sources on vss and vdd join their rail on Metal1. Every other terminal ends on Metal2: the gates on pads in the gate column, the drains on the drain bars between the NMOS and the PMOS, and the other sources (such as en, or the node between two series devices) on pads over their source bars. The pads are centred on points of the router's grid (0.5 um pitch), and `route.py` wires every net except the rails on Metal2 to Metal4.

The PMOS whose body is on en (in invg, nor2g and the ph2 and ph3 gates of clkgen) sit in an NWell of their own, which is kept 1.8 um (NW.b1) from the vdd NWell. The vdd tie stops short of it while the vdd rail runs on above it on Metal1. The en NWell is tied to en by N+ under the source bars of those of its PMOS whose source is on en. A cell whose en NWell holds no such PMOS is refused.

A gate or drain on a rail is tied to that rail by a Metal3 strap, which the router avoids. Only the feedback pair of the schmitt cell has such terminals.

### Logic cell ports

In every logic cell, vdd and vss are labelled at the west ends of their rails, and every other port on the westmost of its Metal2 pads or drain bars (the lower one where an NMOS and a PMOS start level).

### clkgen ports

| Port | Metal | Place |
| --- | --- | --- |
| clk | Metal2 | gate pad of mn_n0_a, at the west end of the row |
| en | Metal2 | gate pad of mn_n0_b |
| ph1, ph2, ph3, ph4 | Metal2 | drain bar of mn_ph1_a, mn_ph2_a, mn_ph3_a and mn_ph4_a |
| vdd | Metal1 | west end of the upper rail |
| vss | Metal1 | west end of the lower rail |

### Checking the logic cells and clkgen

The cells must pass the kit's DRC and Magic LVS through signoff:

```
signoff run signoff/logic.toml --only drc,lvs
signoff run signoff/clkgen.toml --only drc,lvs
```

`tests/test_layout.py` builds every cell and checks the labels and repeatable output. It also checks that all the cells have the same row height, that the PMOS on en sit in an NWell of their own, and that a finger wider than the row holds is refused.

## Router

`route.py` joins the pins of named nets with Manhattan wires on Metal2, Metal3 and Metal4, and draws Via2 and Via3 between them and onto the pins. You give it the box that the wires must stay inside, the existing shapes as obstacles and the pins of each net. An unnamed obstacle blocks every net, and an obstacle with a net name blocks only the other nets. Pins lie on Metal2 to Metal4, so a generator brings a Metal1 terminal up to Metal2 itself.

```
router = route.Router(area)
router.obstacle(3, strap, net="vss")
router.pin("q", 2, pad)
routed = router.route()
routed.draw(canvas)
```

All three metals share one track grid with its origin at `route.ORIGIN`. Metal2 and Metal4 prefer horizontal runs and Metal3 vertical runs. The geometry comes from `rules.py`:

| Quantity | Value | Rule |
| --- | --- | --- |
| wire width | 0.20 um | MN_A, section 5.17 |
| via pad | 0.29 um square | VN_A and VN_C1, section 5.20 |
| track pitch | 0.50 um | via pad plus MN_B (0.21 um) |
| lone via pad | 0.29 x 0.50 um | MN_D (0.144 um2), grown along the preferred direction |

At this pitch a via pad on one track keeps the spacing to a pad or a wire on the next. The router keeps 0.24 um (MN_E) from metal wider than 0.39 um and 0.60 um (MN_F) from metal wider than 10 um. A pin that is reached by a via must cover `route.access(metal)` around a grid point, and a long bar is reached wherever the 0.2 um wire of a track overlaps it. A wire joins a shape of its own net only with its whole width over it, because a wire that clips a corner leaves a neck narrower than the least width. The router sees metal only, so it does not keep its cuts clear of Via2 and Via3 cuts of your own.

The nets are routed in a fixed order, the smallest span first. Each net grows from its first pin, and the nearest pin not yet reached is joined next by an A* search over the grid that charges for vias and for runs against a metal's preferred direction. When a net finds no path, it is moved to the front and every net is routed again, at most once for each net. The same input always gives the same shapes.

Before `route()` returns, `route.check` tests the drawn shapes with klayout.db regions. Every net's pins, wires and vias must form one piece, and no net may touch another net or an unnamed obstacle or come closer to it than the metal's spacing (including the wide-metal spacing). An open, a short or a net that cannot be routed raises `InputError` with the names of the nets. You can also call `route.check` on your own shapes by net. `tests/test_route.py` routes two crossing nets and a detour, and plants a short, an open and a net without a route.

## Building

Run this from the repository root:

```
python3 -m manystage.layout doubler_stage
```

It writes `build/gds/doubler_stage.gds` and a picture, `build/gds/doubler_stage.png`. From Python, `manystage.layout.build(cell_name, sizing, out_dir)` does the same and returns the GDS path. The same sizing always gives the same bytes. An unknown cell raises `InputError`.

## Ports

Every port is labelled in the top cell with a text on the metal's label layer (datatype 25) over a pin shape (datatype 2).

| Port | Metal | Place |
| --- | --- | --- |
| in | Metal1 | ptap strip of the isolated PWell, inside the tub |
| out | Metal1 | ntap ring of the tub, south-west corner |
| ph1 to ph4 | Metal3 | bottom edge, below each driver chain |
| vdd | Metal1 | driver row, west end of the upper rail |
| vss | Metal1 | driver row, west end of the lower rail |

## Checking

The cell must pass the kit's DRC and Magic LVS through signoff, and the project's ring check:

```
signoff run signoff/doubler_stage.toml --only drc,lvs
python3 rules/rings.py build/gds/doubler_stage.gds --require-mim --require-tub
```

`tests/test_layout.py` builds the cell and checks the labels, repeatable output, the rings and the number of active units against the sizing.
