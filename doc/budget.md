# Simulation budget

CI must end within 60 minutes on a 2-core machine, which leaves about 100 CPU minutes for the
whole run. Every ngspice run has one thread, so the CPU time of sign-off is the sum of its runs.
This page is refilled from measured runs whenever a cell changes.

## doubler_stage

One stage bench run simulates 6 us (two settling times of 2 us and two windows of 1 us) with a
0.1 ns maximum step. The figures below were measured on 2026-12-21 with one run at a time on an
otherwise idle 8-core machine, through `manystage.sim.ngspice` with the committed sizing, at
vin = 3.3 V. The extracted netlist is the one of `signoff extract signoff/doubler_stage.toml`
(parasitics "c").

| netlist | MOS instances | corner | seconds | seconds per simulated us |
|---|---|---|---|---|
| schematic | 22 | mos_tt | 16.4 | 2.74 |
| schematic | 22 | mos_ss | 17.1 | 2.85 |
| schematic | 22 | mos_ff | 16.5 | 2.75 |
| extracted | 74 | mos_tt | 52.8 | 8.79 |
| extracted | 74 | mos_ss | 51.4 | 8.57 |
| extracted | 74 | mos_ff | 58.0 | 9.67 |

Magic extracts every finger as a device of its own, so the extracted stage has 74 MOS where
the schematic has 22, and it runs about 3.2 times slower. The 52 pump and boost units add one
internal node each through the kit's series resistor, on both netlists.

`signoff run signoff/doubler_stage.toml` ran whole in 62 s of wall time on 8 cores (spec 61 s,
drc 7 s, lvs 1 s). Its six spec runs (three corners at vin 3.3 V and 6.6 V) take about 5.5 CPU
minutes, so on 2 cores the spec check needs about 3 minutes. The three planted faults took 4 s
together.

A whole CI run (`bash .ci/run` in a fresh clone with an empty HOME, held to two cores with
`taskset -c 0,1`) took 236 s on 2026-12-21, of which the sign-off of doubler_stage took 188 s,
pytest 21 s and the virtual environment most of the rest.

## pump2 prediction

The prediction scales the measured extracted rate by the number of extracted MOS instances,
because the cost follows the switching devices more than the nodes.

| quantity | figure | source |
|---|---|---|
| extracted rate per MOS instance | 0.12 s per simulated us | the doubler_stage rows above |
| pump2 MOS instances, schematic | about 200 | the project architecture, section CI and budgets |
| pump2 MOS instances, extracted | about 400 to 500 | wide switches and drivers split by finger as in doubler_stage, logic not |
| pump2 rate, extracted | 50 to 60 s per simulated us | rate times instances |
| simulated time of one sign-off with faults | about 290 us | design review DR-11 |
| CPU time | 4 to 5 hours | against about 100 CPU minutes |

pump2 therefore cannot be signed off in CI as planned. The levers, in the order they will be
tried when pump2 is built, are these.

1. Fewer extracted devices. Each extra finger is an extra device after extraction, so the
   switches and drivers of pump2 are drawn with the fewest fingers that the layout allows.
2. Shorter settling, never shorter windows. The stage bench settles in 2 us at 200 uA with
   50 pF. The select sequence keeps its 24 us phase 00, and the other phases run only until
   their node values settle.
3. One overstress run that visits the codes back to back, instead of one run per code.
4. A larger maximum step, chosen by one comparison against 0.1 ns outside CI.
5. One four-phase generator, gated per stage, instead of two.

This is open as manystage:budget:pump2 in signoff/pending until the pump2 runs are measured.
