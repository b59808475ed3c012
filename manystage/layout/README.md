# Layout generators

The generators draw each cell from `manystage/topology.py` and the sizing file, with the kit's SG13_dev PCells for every device and our own geometry for straps, taps, wells and wiring. Rule values come from `rules.py`, which cites the section of the kit's layout rules for each one.

## doubler_stage

The pump bank (cp1 and cp2) sits at the origin. The tub of switches and the boost bank (cp3 and cp4) sit above it, and the drivers run in one row below it.

Each bank pair is one array of 20 x 20 um cap_cmim units in columns ordered ABBA, so the two banks share a centroid. The rows are chosen to give the squarest such array. A complete ring of dummy units surrounds the array, with both plates tied to vss. The top plates leave the array through the north dummy row and the bottom plates through the south one, on Metal4 straps that end on buses (Metal3 for the nearer bus, Metal4 for the farther).

The tub holds the switch transistors in one stack. The NMOS sit in the isolated PWell over nBuLay, tied to `in` by a ptap strip. The PMOS sit in the NWell, which an ntap ring ties to `out`. A closed ptap guard ring on vss surrounds the tub. The tub's nets run on vertical Metal3 wires, down to the pump bank's buses and up to the boost bank's.

Each phase is a chain of two inverters between a ptap rail on vss and an NWell tie on vdd. The last inverter's output rises straight to its bank's bottom-plate bus. A Metal4 trunk on the west side ties the driver rail, the guard ring and both dummy rings to vss. One ThickGateOx shape covers all the transistors.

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
