# manystage

manystage sizes, simulates, lays out and signs off a stage-selectable charge pump on IHP SG13G2
with the 3.3 V devices only (sg13_hv_nmos, sg13_hv_pmos and cap_cmim). The pump feeds a
stimulator supply. Its first release, pump2, is two cross-coupled voltage doublers in series,
each with a PMOS bypass switch driven by an HV-SPDT level shifter, so that the output can be VIN,
2 VIN or 3 VIN while no device terminal sees more than the 3.3 V supply.

This release holds these cells from sizing to a signed-off layout: the doubler stage
(doubler_stage), the HV-SPDT (spdt), the 3.3 V logic cells (inv, nand2, nor2, invg, nor2g,
delay, schmitt and dffr), the gated four-phase clock generator (clkgen) and the stage-selection
logic with its power-on reset (select). pump2 itself is built as a schematic, with its steady,
ripple and efficiency benches, and waits for its layout. The datasheets are in datasheets/, the
logic cells sharing one. Everything else that the specification names stands in signoff/pending
with its reason.

## Set-up

On a fresh machine two commands do all the set-up and the work:

    make run     # venv and package, sizing, netlists, layout and sign-off of every drawn cell,
                 # and pump2's benches on its schematic at the three corners (make pump2)
    make test    # the tests, the freshness check of the sizing and netlists, the stage bench
                 # and pump2's steady bench at mos_tt through manystage sim, the rings and
                 # antenna checks, sign-off of every drawn cell, and the pending list

Both create a virtual environment in .venv and install the package into it with
`pip install -e '.[test]'`. PDK_ROOT must point at a folder that holds the ihp-sg13g2 kit
(default /opt/pdk).

## Tools the project needs

| tool | used for |
|---|---|
| Python 3.11 | the package |
| ngspice | every bench |
| KLayout (the Python module and the klayout program) | layout generation with the kit's SG13_dev PCells, the rings check, and the kit's antenna deck |
| signoff | the sign-off: DRC, LVS, extraction and every specification row after extraction |
| Magic and Netgen | called by signoff |
| GNU time | the time and peak memory that CI prints for each step |

`signoff` is the project's sign-off. Its last line decides: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is a row of signoff/pending, and such a cell is not
signed off.

## Commands

    manystage size --stages 2 --vin 3.3 --iload 200u --fclk 20M
                                       # sizing/pump2.json, sizing/report.md and cells/*.spice
    manystage netlist                  # cells/*.spice from sizing/pump2.json
    manystage sim --bench stage --corners mos_tt,mos_ss,mos_ff [--at vin=3.3,6.6] [--extracted] [-j N]
                                       # benches through signoff sim, figures in build/sim/results.csv
    manystage sim --bench rails,span,domino,collapse --corners mos_tt,mos_ss,mos_ff
                                       # the SPDT's benches
    manystage sim --bench phases,gate,stage_clocked --corners mos_tt,mos_ss,mos_ff
                                       # clkgen's benches
    manystage sim --bench logic_gates,logic_delay,logic_schmitt,logic_dffr
                                       # the logic cells' benches
    manystage sim --bench sequence,power_on --corners mos_tt,mos_ss,mos_ff
                                       # select's benches
    manystage sim --bench steady,ripple,efficiency --corners mos_tt,mos_ss,mos_ff
                                       # pump2's benches, on its schematic until it is drawn
    manystage layout doubler_stage     # build/gds/doubler_stage.gds and a PNG picture
    manystage layout clkgen            # likewise for spdt, clkgen, select and every logic cell
    manystage signoff spdt             # signoff run signoff/spdt.toml, unchanged
    manystage signoff logic            # signoff run signoff/logic.toml, all the logic cells

`size` searches the doubler stage at mos_ss with cap_bcs against the stage rows of
signoff/doubler_stage.toml, each held with a margin, for the least area of plates and devices.
The SPDT's devices come from fixed rules (manystage/size/spdt.py), and
`python3 -m manystage.model.spdt` prints its hand figures. The logic cells, clkgen and select take
fixed sizes as well (manystage/size/logic.py), and `python3 -m manystage.model.clkgen` prints the
hand count of clkgen's delay chain. pump2's bypass switches and output capacitor follow from the
stage's hand figures (manystage/size/pump.py), and sizing/report.md gives pump2's hand output,
ripple and efficiency in every code. It runs in well under a minute, and the same input gives the same bytes. `size --compare` also
runs the stage bench once at mos_ss on the schematic and records the figures beside the hand
figures in sizing/report.md. `--stages 3` is refused, because the third stage is a later
release.

`sim` makes one `signoff sim` call for each cell, on the schematics unless `--extracted` is
given, so the models, corners and seeds are exactly those of sign-off. It prints a line as each
run ends and then a table of every figure that a row of the configuration reads. A row that
misses gives exit status 1 with its figures. `sim` never signs anything off. A bench that a row
reads but no configuration holds yet, such as pump2's select bench, gives one line that names
its rows in signoff/pending.

`--kit` names the kit under PDK_ROOT (default ihp-sg13g2). Bad input (an unknown cell, bench or
corner, a value that does not parse such as `--iload 200x`, a zero or negative current or
frequency, a sizing file that lacks a device or a field, a length below its rated floor, a
missing kit or PDK_ROOT, or a sign-off call that leaves no figure) gives one line on stderr and
exit status 2, and no file is half written. `fit` is not built yet, and `layout pump2` is refused
until pump2 is drawn.

## Data flow

sizing/pump2.json holds every device's W, L, finger count and well group and every capacitor
bank's unit count. `netlist` and `layout` read only that file, so an edit of the sizing reaches
both views through `make netlists gds`. The connections of each cell are kept in
manystage/topology.py, from which both views are written.

| path | contents |
|---|---|
| sizing/ | pump2.json, report.md and ngspice_ss.json, written by `manystage size` |
| cells/ | netlists written by `manystage netlist` |
| benches/ | ngspice decks |
| signoff/ | sign-off configurations, the locked limits copies and the pending list |
| rules/ | the project's own layout rule check (dummy and guard rings) and the antenna step |
| manystage/layout/ | the layout generators, with the router that wires the logic cells, clkgen and select |
| datasheets/ | one per cell |
| doc/ | the design review table and the simulation budget |
| tests/ | pytest, with tests/cases/ (inputs the project writes), tests/faults/ (planted faults) |

## Layout checks

The specification asks for no error on the kit's full DRC deck, with density and fill left to a
finished tile. The deck's rules are run in three places.

| rules | run by | where it fails |
|---|---|---|
| the kit's DRC rules, antennas aside | `signoff run`, on each cell of a configuration | the drc check of the sign-off |
| the kit's antenna rules (Ant.a to Ant.i) | `make antenna`: rules/antenna.py runs the kit's deck through the kit's runner (`run_drc.py --antenna_only`) on every drawn cell, in build/antenna/CELL | a violation, with its cell, rule and place, or a cell that could not be checked |
| dummy rings around MIM arrays and guard rings around tubs (the project's own) | `make rings`: rules/rings.py on doubler_stage and spdt | RING.dummy or RING.guard |
| density and fill | not run | they wait for a finished tile |

`make test` runs the antenna step after the layouts. Its exit status is 0 when every cell is
clean, 1 when any cell has a violation and 2 when any cell could not be checked: a missing GDS,
a runner that is not found or exits other than 0 or 1, or a report that is missing, empty,
garbled or lacks the deck's rules. The planted fault long_gate_wire (signoff/logic.toml) draws a
600 um Metal2 wire on the input of inv, and the step must fail on it with Ant.b_Metal2.

## Limits

The specification's corners and rows are locked. The project keeps equal copies in
signoff/*.limits.toml, and `signoff run` compares them with the lock. To refresh the copies
from the shared lock, run `rsync -rl --exclude pending ../shared/lock/ .` from the project's
root.
