# Simulation budget

CI must end within 60 minutes on a 2-core machine, which leaves about 100 CPU minutes for the
whole run. Every ngspice run has one thread, so the CPU time of sign-off is the sum of its runs.
This page is refilled from measured runs whenever a cell changes.

## doubler_stage

One stage bench run simulates 6 us (two settling times of 2 us and two windows of 1 us) with a
0.5 ns maximum step and stores the last 4 us. It saves the ports, the supply currents and the
terminal nodes of every MOS. On an "rc" netlist those nodes are the NET__* pieces at each device,
so the deck has `python3 -m manystage.measure saves` list them from the netlist of the run before
the analysis starts (142 nodes on the "rc" netlist, 12 on the "c" netlist).

The figures below were measured on 2026-12-21 with the sizing committed at 9277c08, in which cp1
and cp2 hold 24 units each and cp3 and cp4 hold 2. The sizing will change once the optimiser is
in, so the rates per MOS are the figures to carry forward. The run folders were written by
`signoff sim signoff/doubler_stage.toml stage --corner mos_tt,mos_ss,mos_ff --at vin=3.3 -j 3`,
and for "c" by the same command on a copy of the configuration with parasitics = "c". Each deck
was then run again alone with `ngspice -b run.sp` under `/usr/bin/time`, one run after the other,
while other jobs used part of the 8-core machine (load average 1.2 to 3.5).

| netlist | MOS | wiring resistors | corner | seconds | seconds per simulated us | seconds per MOS and simulated us |
|---|---|---|---|---|---|---|
| extracted "c" | 74 | 0 | mos_tt | 23.5 | 3.92 | 0.053 |
| extracted "c" | 74 | 0 | mos_ss | 24.3 | 4.05 | 0.055 |
| extracted "c" | 74 | 0 | mos_ff | 25.9 | 4.31 | 0.058 |
| extracted "rc" | 74 | 853 | mos_tt | 39.6 | 6.60 | 0.089 |
| extracted "rc" | 74 | 853 | mos_ss | 36.4 | 6.07 | 0.082 |
| extracted "rc" | 74 | 853 | mos_ff | 37.6 | 6.27 | 0.085 |

An "rc" run costs about 1.5 times a "c" run, about 0.085 s per MOS and simulated us against
0.055 s. Magic extracts every finger as a device of its own, so both netlists hold 74 MOS where
the schematic holds 22. Against "c", "rc" raised the drop by 3.5 to 3.9 mV and lowered the
efficiency by 0.08 to 0.14 points and the largest terminal voltage by 2 to 4 mV.

The step was compared on the "rc" netlist at mos_ss and vin = 3.3 V. The 0.1 ns run was made on
2026-12-21 by `signoff sim signoff/doubler_stage.toml stage --corner mos_ss --at vin=3.3 --at
tmax=1e-10 -j 1` and timed again alone as above. The 0.5 ns row is the mos_ss run of the table
above.

| maximum step | time points stored | drop (V) | efficiency (%) | vterm max (V) | seconds | peak memory (MB) |
|---|---|---|---|---|---|---|
| 0.1 ns | 42,884 | 0.4677 | 71.47 | 3.4130 | 87.6 | 181 |
| 0.5 ns | 13,653 | 0.4683 | 71.31 | 3.4126 | 36.4 | 72 |

The 0.5 ns step moves the drop by 0.5 mV, the efficiency by 0.17 points and the terminal voltage
by 0.4 mV, at 0.42 times the run time.

`signoff run -j 4 signoff/doubler_stage.toml` with parasitics "rc" ended SIGNOFF PASS twice on
2026-12-21 with the same figures, in 103 s and 86 s of wall time. Its checks took the times below,
from the report.json of each run.

| check | first run (s) | second run (s) |
|---|---|---|
| drc | 9.2 | 5.4 |
| lvs | 1.4 | 0.9 |
| pex | 4.2 | 3.1 |
| spec (six stage runs, three corners at vin 3.3 V and 6.6 V) | 97.3 | 82.0 |
| faults (three planted faults) | 4.6 | 3.3 |

At the "rc" rates above, the six spec runs take about 3.8 CPU minutes, so on 2 cores the spec
check needs about 2 minutes.

Whole CI runs (`bash .ci/run` in a fresh clone with an empty HOME) were made on 2026-12-21 on
the commit that brought in the optimiser's sizing (cp1 and cp2 at 32 units), which leaves the
cost of the later sizing commits unchanged to within their timing noise.

| run | wall time | pytest | size and netlists (fresh) | stage bench through manystage sim | sign-off of doubler_stage |
|---|---|---|---|---|---|
| 8 cores | 154 s | 58 s | 15 s | 10 s | 47 s |
| 2 cores (`taskset -c 0,1`) | 248 s | 65 s | 14 s | 25 s | 117 s |

The rest of each run is the virtual environment and the apt step. The sign-off step's peak
memory was 2.7 GB in one process of the sign-off (the stage runs themselves take about 72 MB
each).

With the spdt in, whole CI runs were made on 2026-12-22 on the commit that brought its
sign-off and documents (0422d3c), each in a fresh clone with an empty HOME.

| run | wall time | pytest | size and netlists (fresh) | stage bench through manystage sim | sign-off of doubler_stage | sign-off of spdt |
|---|---|---|---|---|---|---|
| 8 cores | 221 s | 70 s | 14 s | 10 s | 48 s | 56 s |
| 2 cores (`taskset -c 0,1`) | 441 s | 85 s | 15 s | 31 s | 141 s | 143 s |

The spdt's sign-off peaked at 0.69 GB, doubler_stage's again at 2.7 GB.

With the logic cells and clkgen in, whole CI runs were made on 2026-12-22 on the commit that
brought their sign-off (11a8c31 for 8 cores, 4a0fdb5 for 2 cores), each in a fresh clone
with an empty HOME.

| run | wall time | pytest | size and netlists (fresh) | stage bench through manystage sim | doubler_stage | spdt | logic cells | clkgen |
|---|---|---|---|---|---|---|---|---|
| 8 cores | 455 s | 93 s | 15 s | 12 s | 61 s | 65 s | 22 s | 145 s |
| 2 cores (`taskset -c 0,1`) | 943 s | 101 s | 15 s | 29 s | 174 s | 149 s | 47 s | 392 s |

clkgen's sign-off peaked at 4.5 GB in one process of the sign-off, the logic cells' at 0.41 GB.

With select in, whole CI runs were made on 2026-12-22 in fresh clones with an empty HOME: on
8 cores on a316f07, beside three ngspice runs of select outside CI, and held to two cores on
3d7dc19, with those runs kept on the other six cores.

| run | wall time | pytest | size and netlists (fresh) | stage bench through manystage sim | doubler_stage | spdt | logic cells | clkgen | select |
|---|---|---|---|---|---|---|---|---|---|
| 8 cores | 1262 s | 128 s | 41 s | 16 s | 112 s | 98 s | 21 s | 184 s | 579 s |
| 2 cores (`taskset -c 0,1`) | 2134 s | 134 s | 39 s | 29 s | 204 s | 181 s | 45 s | 401 s | 1032 s |

select's sign-off peaked at 0.43 GB.

With pump2's schematic in, whole CI runs were made on 2026-12-22 in fresh clones with an empty
HOME: held to six cores (`taskset -c 2-7`) on 028ad84, partly beside the 2-core run, and held to
two cores (`taskset -c 0,1`) on 88df3ce, which differs from it only in the pump2 datasheet. The
last column is pump2's steady bench at mos_tt on the schematic, part of `make sim`.

| run | wall time | pytest | size and netlists (fresh) | stage bench through manystage sim | doubler_stage | spdt | logic cells | clkgen | select | pump2 steady |
|---|---|---|---|---|---|---|---|---|---|---|
| 6 cores (`taskset -c 2-7`) | 1298 s | 123 s | 38 s | 10 s | 72 s | 90 s | 117 s | 175 s | 417 s | 172 s |
| 2 cores (`taskset -c 0,1`) | 2190 s | 131 s | 38 s | 33 s | 195 s | 161 s | 136 s | 368 s | 874 s | 164 s |

## spdt

The SPDT is signed off on Magic's netlist with parasitics "rc", which holds 31 MOS (one per
finger) and 230 wiring resistors where the schematic holds 17 MOS. The figures below were
measured on 2026-12-22 on the sizing and layout of this landing: each mos_tt run folder of
`signoff run signoff/spdt.toml` was copied out and run again alone with `ngspice -b run.sp`
under `/usr/bin/time` (load average about 2 on the 8-core machine). Every bench loads out with
one 60 um PMOS per cell, counted in the MOS column.

| bench | cells | MOS | simulated us | seconds | seconds per MOS and simulated us | peak memory (MB) |
|---|---|---|---|---|---|---|
| rails (vl 3.3 V) | 1 | 32 | 2.1 | 3.05 | 0.045 | 28 |
| span | 1 | 32 | 2.1 | 2.47 | 0.037 | 28 |
| domino | 2 | 64 | 2.3 | 4.78 | 0.032 | 31 |
| collapse | 2 | 64 | 3.5 | 7.41 | 0.033 | 28 |

A run of the SPDT costs about half the rate of doubler_stage per MOS and simulated us, because
its nodes sit still between the writes, where ngspice takes the full 0.5 ns step with few
iterations. The sign-off makes 75 spec runs (rails at 3 corners and 2 rail pairs, 60 mismatch
runs of rails at mos_tt, and span, domino and collapse at 3 corners) and 9 more for the
short_diodes entries, about 4.5 CPU minutes. `signoff run signoff/spdt.toml` took 44 s of wall
time and 3 min 43 s of CPU on 8 cores on 2026-12-22 (spec 29 s, faults 14 s, drc 6 s).

## logic cells

The logic cells are signed off together on Magic's netlists with parasitics "rc". Their benches
are a few tens of MOS each and short, so the sign-off is dominated by the dffr's setup and hold
searches, which rerun the transient 49 times at each corner. In `signoff run
signoff/logic.toml` of 2026-12-22 (8 cores, SIGNOFF PASS, 28 s of wall time and 1 min 18 s of
CPU) the runs took these times, from each run folder's deck to its log.

| bench | runs | seconds per run |
|---|---|---|
| logic_gates | 3 | 2 to 3 |
| logic_delay | 3 | 1 |
| logic_schmitt | 3 | 2 to 4 |
| logic_dffr | 3 | 24 to 25 |

## clkgen

Every clkgen bench drives a real doubler_stage, which signoff extracts with parasitics "rc"
(68 MOS and about 850 wiring resistors), so the stage costs far more than the generator's 20
MOS. The phases and gate benches run with a 0.05 ns step and the stage_clocked bench with 0.2 ns,
because the gaps, the underlap and the stage's terminal voltage need it (clkgen datasheet,
Benches). `signoff run signoff/clkgen.toml` of 2026-12-22 (8 cores, SIGNOFF PASS) took these
times, measured as above while the runs shared the machine.

| bench | simulated us | runs | seconds per run |
|---|---|---|---|
| phases | 0.6 | 3 | 29 to 35 |
| gate (two clock skews) | 0.5 | 6 | 33 to 43 |
| rest (two operating points) | 0 | 3 | 1 to 5 |
| stage_clocked | 6 | 3 | 78 to 82 |
| the two faults on phases | 0.6 | 6 | about 30 |

That is about 13 CPU minutes of simulation. The whole run took 2 min 48 s of wall time and
12 min 50 s of CPU, with DRC, LVS and extraction of clkgen, doubler_stage, inv and dffr. At the
0.5 ns step the stage_clocked runs took 54 to 62 s each, and the phases runs were shorter still
at 0.5 ns, but their figures moved by up to 0.14 V and 0.05 ns (clkgen datasheet).

## select

`signoff run signoff/select.toml -j 7` on 2026-12-22 on the 8-core machine, with one more
ngspice run beside it: spec 281 s and faults 238 s of wall time. Each run's time is the age of
its log against its deck. The sequence bench carries two clkgens and three spdts as loads, 424
MOS in all; the power_on bench carries capacitors.

| bench | MOS | simulated us | runs | seconds per run | seconds per MOS and simulated us |
|---|---|---|---|---|---|
| sequence (extracted "c") | 424 | 7.8 | 3 | 250 to 277 | 0.076 to 0.084 |
| power_on (extracted "c") | 333 | 3.4 | 12 | 47 to 68 | 0.042 to 0.060 |
| no_set_wait fault on the sequence row | 424 | 7.8 | 3 | about 235 | about 0.071 |

That is about 37 CPU minutes. The "rc" extraction of select holds 2,691 wire resistors and 7,113
capacitors, and its power_on deck ran 69 s for 0.2 us alone on the machine (345 s per simulated
us, against 12.8 s on the "c" netlist and 12.3 s on the schematic, with the same number of time
points), so select signs off on "c" in CI (manystage:select_rc in signoff/pending).

## pump2 on the schematic

pump2 holds 470 MOS on its schematic: 44 in the two stages, 2 bypass switches, 51 in the three
SPDTs, 40 in the two clkgens and 333 in select. Each of its benches simulates 5.505 us (100
settle periods from the first clock edge and a window of 10 periods, with VIN ramped in the
first 0.5 us) with a 0.5 ns maximum step, and stores the window alone.

| run | corner | simulated us | seconds | seconds per simulated us | seconds per MOS and simulated us | peak memory |
|---|---|---|---|---|---|---|
| 10 us power-up run of the steady circuit, 2 us ramp, three at a time | mos_tt | 10 | 326 | 32.6 | 0.069 | 53 MB |
| the same | mos_ss | 10 | 336 | 33.6 | 0.071 | 54 MB |
| the same | mos_ff | 10 | 349 | 34.9 | 0.074 | 54 MB |
| 10 us power-up run, 0.5 us ramp, beside `make pump2` (11 runs on 8 cores) | mos_tt | 10 | 379 | 37.9 | 0.081 | 53 MB |
| the same | mos_ss | 10 | 336 | 33.6 | 0.071 | 54 MB |
| the same | mos_ff | 10 | 438 | 43.8 | 0.093 | 54 MB |
| steady, ripple, efficiency (`make pump2`, five at a time, beside the three above) | all three | 5.505 each | 189 to 438 each | 34 to 80 | 0.073 to 0.17 | 104 MB for the call |
| steady at mos_tt in CI's `make sim`, alone in its step (8-core CI run) | mos_tt | 5.505 | 156 | 28.4 | 0.060 | 104 MB |

All runs were made on 2026-12-22 on the 8-core machine, with manystage.sim.ngspice on one thread
each for the 10 us runs, under `/usr/bin/time`. `make pump2` (nine runs) took 438 s of wall time
and 1,823 CPU seconds, with eight to eleven runs sharing the eight cores, which is why its rate
is above the others. Alone a pump2 run costs about 0.06 to 0.07 s per MOS and simulated us,
somewhat above the 0.055 s of doubler_stage's "c" netlist, and CI's one steady run at mos_tt
costs under 3 CPU minutes.

## antenna step

`make antenna` runs the kit's antenna deck through the kit's runner on the twelve drawn cells, one
after the other with one thread each. On 2026-12-22 it took 33.6 s of wall time on the 8-core
machine (2.4 to 4.0 s a cell, select the longest), measured by `make antenna` on the layouts of
the working tree that became the antenna commit. Its planted fault, long_gate_wire in
signoff/logic.toml, rebuilds every layout and runs the step in signoff's copy: 127 s for
`signoff run signoff/logic.toml --only faults` on the same machine. No ngspice run is added.

## sizing

`manystage size` evaluates about 20,000 sizings (seeded differential evolution, population 8
per variable, 200 generations, then a descent over the grid) and draws the result once in
memory. On 2026-12-21 it took 13 s of wall time on the 8-core machine (`time python3 -m
manystage.cli size`), and `size --compare` adds one schematic stage run at mos_ss of about
10 s.

## pump2 estimate

The estimate counts every run that CI will make once pump2 is built. pump2's rows take the rate
measured on its schematic above, 33 s per simulated us at 470 MOS, for the merged netlist as
well, and the faults drawn in the layout alone take it scaled to about 683 MOS on Magic's
netlist (48 s per simulated us). The runs and simulated times are those of the project
architecture, section CI and budgets, with every pump2 bench 0.5 us longer for the ramp of VIN.

| part | simulated us per run | runs | CPU minutes |
|---|---|---|---|
| pump2 steady, ripple, efficiency (measured on the schematic) | 5.5 | 9 | 25.6 |
| pump2 select | 45.5 | 3 | 75.1 |
| pump2 overstress (11, 01, 00, 10, 11, 10 at 200 and 0 uA) | 40.5 | 3 | 66.8 |
| nmos_min_width and short_diodes on vout (steady, merged) | 5.5 | 6 | 18.2 |
| half_output_bank and half_pump_bank (ripple bench, Magic's netlist) | 5.5 | 6 | 26.4 |
| overstress faults on their short rows (merged) | 9.5 to 13.5 | 9 | 56.9 |
| doubler_stage ("rc", measured) | 6 | 6 | 3.8 |
| spdt ("rc", measured, with its faults and the vh_step bench) | 1 to 3.5 | 87 | 4.8 |
| clkgen and the logic cells ("rc", measured) | 0.5 to 6 | 36 | 16.5 |
| select ("c", measured, with its fault) | 3.4 to 7.8 | 18 | 37 |
| fit check, four pump2 points on the schematic | 5.5 | 4 | 12.1 |
| total | | about 190 | 343 |

343 CPU minutes are about 45 minutes of wall time on 8 cores and about 3 hours on 2 cores, so CI
cannot fit 60 minutes on a 2-core machine with pump2 as the architecture plans it, and
manystage:budget:ci_2core stays in signoff/pending. The levers, in this order, are fewer devices
in select (333 of pump2's 470 MOS; a dynamic register would save 4 MOS each, at the cost of its
state when clk stops), a shorter settle once the stage start is faster, windows of 10 clock
periods, and fewer corners for the pump2 rows that do not depend on them.

This estimate is open as manystage:budget:pump2 in signoff/pending until pump2's sign-off runs
are measured.
