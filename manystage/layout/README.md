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
