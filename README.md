# manystage

manystage sizes, simulates, lays out and signs off a stage-selectable charge pump on IHP SG13G2
with the 3.3 V devices only (sg13_hv_nmos, sg13_hv_pmos and cap_cmim). The pump feeds a
stimulator supply. Its first release, pump2, is two cross-coupled voltage doublers in series,
each with a PMOS bypass switch driven by an HV-SPDT level shifter, so that the output can be VIN,
2 VIN or 3 VIN while no device terminal sees more than the 3.3 V supply.

This release holds the doubler stage (cell doubler_stage) from sizing to a signed-off layout.
Everything else that the specification names stands in signoff/pending with its reason.

## Set-up

On a fresh machine two commands do all the set-up and the work:

    make run     # venv and package, netlists, layout and sign-off of every built cell
    make test    # the tests, the freshness check of the committed views, the rings check,
                 # sign-off of every built cell, and the pending list

Both create a virtual environment in .venv and install the package into it with
`pip install -e '.[test]'`. PDK_ROOT must point at a folder that holds the ihp-sg13g2 kit
(default /opt/pdk).

## Tools the project needs

| tool | used for |
|---|---|
| Python 3.11 | the package |
| ngspice | every bench |
| KLayout (the Python module) | layout generation with the kit's SG13_dev PCells, and the rings check |
| signoff | the sign-off: DRC, LVS, extraction and every specification row after extraction |
| Magic and Netgen | called by signoff |
| GNU time | the time and peak memory that CI prints for each step |

`signoff` is the project's sign-off. Its last line decides: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is a row of signoff/pending, and such a cell is not
signed off.

## Commands

    manystage netlist                  # cells/*.spice from sizing/pump2.json
    manystage layout doubler_stage     # build/gds/doubler_stage.gds and a PNG picture
    manystage signoff doubler_stage    # signoff run signoff/doubler_stage.toml, unchanged

`--kit` names the kit under PDK_ROOT (default ihp-sg13g2). Bad input (an unknown cell, a
sizing file that lacks a device or a field, a length below its rated floor, a missing kit or
PDK_ROOT) gives one line on stderr and exit status 2, and no file is half written.
`size`, `sim` and `fit` are not built yet.

## Data flow

sizing/pump2.json holds every device's W, L, finger count and well group and every capacitor
bank's unit count. `netlist` and `layout` read only that file, so an edit of the sizing reaches
both views through `make netlists gds`. The connections of each cell are kept in
manystage/topology.py, from which both views are written.

| path | contents |
|---|---|
| sizing/pump2.json | the sizing (from the hand equations until `size` is built, see the doubler_stage datasheet) |
| cells/ | netlists written by `manystage netlist` |
| benches/ | ngspice decks |
| signoff/ | sign-off configurations, the locked limits copies and the pending list |
| rules/ | the project's own layout rule check (dummy and guard rings) |
| datasheets/ | one per cell |
| doc/ | the design review table and the simulation budget |
| tests/ | pytest, with tests/cases/ (inputs the project writes), tests/faults/ (planted faults) |

## Limits

The specification's corners and rows are locked. The project keeps equal copies in
signoff/*.limits.toml, and `signoff run` compares them with the lock. To refresh the copies
from the shared lock, run `rsync -rl --exclude pending ../shared/lock/ .` from the project's
root.
