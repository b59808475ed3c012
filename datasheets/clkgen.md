# clkgen

clkgen makes the four bottom-plate clocks of one doubler_stage from the pump clock, gated by an
enable. It follows the non-overlapping four-phase generator of Fig. 6(b) and 6(c) of "An
Efficient, Wide-Output, High-Voltage Charge Pump With a Stage Selection Circuit Realized in a
Low-Voltage CMOS Process" (Luo, Yu, Ker), section III, whose figures are not in the text that the
project holds, so the circuit below is the project's own. pump2 uses one clkgen for each stage.

With en high, ph1 follows clk and ph2 is its complement, and ph4 and ph3 are high only inside
the high halves of ph1 and ph2, with a gap at each edge. In the doubler_stage this means that
each boost bank turns its NMOS switch on only after its pump bank has fallen, and off before the
bank rises again (doubler_stage datasheet, clock table). With en low, all four phases rest low.

The circuit has 20 MOS in seven gates.

| gate | function | job |
|---|---|---|
| n0 | NAND of clk and en, long channels | gates the chain; its slow edges delay ph1 and ph2 against clk |
| ph1 | inverter of n0 | ph1 |
| x2b | delay cell (long-channel inverter) of ph1 | the late edges for ph4 and ph3 |
| x2 | inverter of x2b | |
| ph4 | NOR of x2b and n0 | rises after x2b falls (late), falls as soon as n0 rises (early) |
| ph2 | inverter of ph1, pulled up from en | ph2, low while en is low |
| ph3 | NOR of clk and x2, pulled up from en | falls as clk rises (early), rises after x2 falls (late), low while en is low |

ph2 and ph3 take their pull-up from en, and their PMOS sit in an NWell on en. While en is low,
nothing can pull them high, and every leak of their drains pulls them towards 0 V. Their NMOS
pull them down whenever ph1 or clk is high. This gates the second half of the clock without an
inverted enable, which would need 6 MOS more.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | pump clock, 0 to VDD, 20 MHz, 50 % duty |
| en | input | enable; also the supply of ph2 and ph3 (see Enable) |
| ph1, ph2 | output | bottom-plate clocks of cp1 and cp2 |
| ph3, ph4 | output | bottom-plate clocks of cp3 and cp4 |
| vdd | supply | 3.3 V |
| vss | supply | ground and substrate |

## Enable

The chain is gated at its input NAND, so en may only change while clk is low. ph2 and ph3 rise
about 2 ns after a fall of clk, so en must also change before then. In this window an en fall
lets the running ph1 and ph4 pulses end whole and stops ph2 and ph3 before they rise, so every
phase rests low after a whole last period. An en rise starts ph2 and ph3 at once, a little
longer than a normal pulse, and ph1 at the next rise of clk. An en edge outside the window cuts a
pulse.

| rule | value |
|---|---|
| when en may change | after a fall of clk, within the window below |
| window (clk falling to ph2 rising) | about 2 ns; gate_late_margin and gate_early_margin hold its edges |
| driver of en | a dffr clocked by an inverted clk, then two inverters (the gate bench) |
| what en drives | the NAND input, the en NWell and the pull-up of ph2 and ph3 |
| glitches | none: en comes straight from the flip-flop and its buffer, whose reset acts only while en is low |

The select logic keeps these rules, and its sequence bench drives two real clkgens from its en
outputs with no runt (select datasheet, row sequence_runts). A spike on en while it
is low drives ph2 and ph3 and their bottom plates high, and an en fall late in the window cuts
ph2 (design review, DR6-4 to DR6-6).

## Devices

`manystage size` writes the sizes from fixed rules, one a gate (sizing/report.md, section
clkgen, and manystage/size/logic.py). Every device is in the 3.3 V group.

| gate | NMOS W / L (um) | PMOS W / L (um) | rule |
|---|---|---|---|
| n0 | 0.5 / 1.5, two in series | 0.3 / 1.5, two in parallel | ph1 rises 0.3 ns after ph3 falls, and ph2 rises about 2 ns after clk falls |
| ph1 | 1 / 0.6 | 2 / 0.5 | holds ph1 low against the kick that a rise of en gives it through ph2's PMOS |
| x2b | 0.3 / 3 | 0.3 / 2 | the delay cell |
| x2 | 0.5 / 0.6 | 1 / 0.5 | sharpens the delayed edge |
| ph4 | 1 / 0.6 each | 1 / 0.5 each, in series | ph4 falls early in the slow rise of n0 |
| ph2 | 1 / 0.6 | 4 / 0.5 in two fingers | ph2 rises as ph1 falls, both low for about 0.1 ns |
| ph3 | 0.5 / 0.6 each | 2 / 0.5 each, in series | drives one driver input of the stage |

pump2's two generators hold 40 MOS, the architecture's limit for its clocks, which
tests/test_clkgen.py checks.

## Limits

The rows are the project's. The gap and underlap limits come from the stage bench with ideal
clocks (schematic doubler_stage, mos_tt, 200 uA, exploratory runs on 2026-12-22 outside the
repository), where every gap was 2 ns: with one turn-off gap (ph3 falling to ph1 rising) cut to
0.2 ns the efficiency fell from 84.61 % to 84.51 %, with one turn-on gap (ph1 falling to ph3
rising) at 0.2 ns to 84.27 %, with no gaps to 81.92 %, and with ph3 falling 0.5 ns after ph1
rises to 72.2 %. ph1 and ph2 both low for 0.2 ns gave 83.81 % and for 0.5 ns 81.73 %, and both
high for 0.5 ns 84.87 %.

| row | limit | reason |
|---|---|---|
| phases_gap_13, _31, _24, _42 | at least 0.3 ns each | a 0.2 ns gap costs up to 0.3 points of stage efficiency, no gap 2.7 |
| phases_underlap | at most 0.2 ns | 0.2 ns with both pump banks low costs 0.8 points |
| phases_duty1, phases_duty2 | 45 to 55 % | each pump bank has nearly half a period to charge |
| phases_edge | at most 1.5 ns | three times the ideal clocks' 0.5 ns, so the driver inputs switch cleanly |
| clkgen_power | at most 50 uW | the generator's share of the 0.22 mW that the doubler_stage datasheet holds back (Budgets): 100 uW for two generators, the rest for select and the SPDTs |
| gate_runts | 0 | no shortened pulse reaches a bottom-plate driver after an en edge |
| gate_first_ph1 | at most 1 | the first ph1 comes at the first rise of clk after en rises |
| gate_late_margin | at least 0.3 ns | en's later edge comes before ph2 would rise, with the flip-flop, the buffer, 100 fF and 0.3 ns of clock skew |
| gate_early_margin | at least 0.2 ns | en's earlier edge comes after clk has fallen |
| rest_level | at most 0.3 V | with en low every phase stays under the NMOS threshold of the driver inputs (0.55 V at mos_ff) |
| rest_current | at most 1 uA | a bypassed stage draws no current through its resting clocks |
| stage_clocked_drop | at most 0.9 V | the stage row (0.85 V) and half of the 0.1 V that the stage datasheet holds back for what pump2 adds |
| stage_clocked_efficiency | at least 61 % | the stage's 0.5 mW of losses and the generator's 50 uW, at 0.9 V of drop |
| stage_clocked_vterm | at most 3.63 V | the locked overstress row of the stage |

stage_clocked_vterm reads the stage's devices only. clkgen's own devices miss the locked 3.63 V
overstress rows, because x2b and n0 overshoot both rails at the clock edges, and a clkgen stopped
after it has run leaves p_ph3_ab below ground (pump2's overstress rows in signoff/pending).

## Benches

Every bench feeds one clkgen into a real doubler_stage, from one supply. Vgen, a 0 V source in
the generator's supply, measures its current.

| bench | deck | stimulus | figures |
|---|---|---|---|
| phases | benches/phases.sp | en rises after the third fall of clk; six periods from 0.3 us | the four gaps, duty of ph1 and ph2, underlap, the longest edge, power |
| gate | benches/gate.sp | en from a dffr, two inverters and 100 fF, on for five periods | runts, first ph1, the late and early margins of en |
| rest | benches/rest.sp | supplies ramped with en low, then six periods of clk, en falling after the last, clk held low and then high | resting level of the phases, added supply current |
| stage_clocked | benches/stage_clocked.sp | the stage bench with clkgen for the ideal clocks, vin 3.3 V | drop, efficiency with the generator's power, largest terminal voltage |

`python3 -m manystage.measure phases` and `runts` read the raw files (manystage/measure/phases.py).
Crossings are taken at vdd/2 and edges from 10 % to 90 %. A gap runs from an edge to the nearest
edge of the other phase within half a period, so a negative gap means the wrong order. A runt is
a pulse narrower than 90 % of its phase's median, or an excursion over vdd/10 that never reaches
vdd/2.

The phases and gate benches run with a 0.05 ns maximum step. Against the 0.5 ns step of the
other benches it moved the gaps by up to 0.05 ns, the underlap by up to 0.04 ns and the edge by
0.1 ns (schematic, all three corners, exploratory runs of 2026-12-22). stage_clocked runs with a
0.2 ns step. At 0.5 ns its largest terminal voltage read 3.625 V at mos_ss on the schematic,
against 3.483 V at 0.2 ns and 3.481 V at 0.1 ns (`signoff sim signoff/clkgen.toml stage_clocked
--schematic --at tmax=...`, 2026-12-22, with n0's NMOS then at 1 um). The stage's own bench, with
ideal 0.5 ns clock edges, moved by 0.4 mV between 0.5 and 0.1 ns (simulation budget page), so
the error comes from the generated edges. pump2's benches will meet the same error (row
pump2:case:step_with_clkgen).

The rest bench starts with every supply at 0 V, so its first operating point is exact, and ramps
the supplies in 0.1 us with en and clk low. ph2 and ph3 are then left at the level that the ramp
couples onto them through the stage's driver inputs, and that level falls only slowly. clk then
runs for six periods from 0.8 us. en rises 1 ns after the second fall and falls 1 ns after the
sixth, so that every phase is driven and then rests after a whole last period. clk is held low
and rises at 1.6 us. A second doubler_stage with its phases on vss and a supply of its own gives
the stage's own current, and the added current is the difference. Over each window below, the
bench averages each phase and the added current. rest_v is the largest |average| of any phase in
any window, and rest_ua the largest added current.

| window | time (us) | state | since the last change (us) |
|---|---|---|---|
| ramp | 0.6 to 0.8 | en and clk low since power-up | 0.49 |
| held low | 1.4 to 1.6 | en low, clk low | 0.32 |
| held high | 1.9 to 2.1 | en low, clk high | 0.3 |

The ramp window sets both figures at every corner. On the schematic at mos_ff, ph2 in the
held-low window comes within 0.01 mV of it. The ramp level is still falling, so it holds for this
timing only. With the supplies ramped and clk left low, ph3 read 0.293 V at 0.3 us and 0.253 V at
1 us at mos_ss on the schematic. In the held windows ph2 rests at -0.19 to -0.20 V on the
schematic, where the fall of ph1 leaves it. With the PMOS of ph2 and ph3 in the vdd NWell (design
review, DR6-3), the bench gives 1.07 to 1.20 V and 38.5 to 40.5 uA on the schematic, all from the
ramp window. The held windows alone give at most 0.21 V and 0.0001 uA there, so a bench without
the ramp would miss that fault. The ramp-only runs and the fault were exploratory runs on
2026-12-22 outside the repository.

The bench runs with Gear integration and a 1 ns maximum step. At 0.5 ns the figures moved by
5 uV and 0.16 pA (schematic, mos_ss, `python3 -m manystage.cli sim --bench rest --corners mos_ss
--at tmax=1n,0.5n`, 2026-12-22). The held windows are less stable. There ph2 moved by 4 mV and
ph3 in the held-low window from -0.139 V to -0.187 V, so check the step again if a held window
ever sets a figure. With trapezoidal integration the held levels moved by up to 0.1 V with the
step.

The hand count of the chain from a fall of ph1 to the rise of ph3 (the delay cell's rising
edge, x2's fall and ph3's rise through its two PMOS, each C VDD / 2 over the saturation current
from the device bench) gives 1.17 ns at mos_tt with ph3's load. The schematic gives 1.70 ns,
because the delay cell's slow edge delays x2 beyond the count. tests/test_clkgen.py holds the
ratio between 1.0 and 1.8, so a halved or doubled gap or the gap of the other edge fails.

## Results

Schematic, from `signoff sim signoff/clkgen.toml phases gate rest stage_clocked --schematic`,
run on 2026-12-22 on this sizing. Gap 1-3 runs from a fall of ph1 to the rise of ph3, and so on.
The rest columns come from the rest bench described in Benches, in two runs of `python3 -m
manystage.cli sim --bench rest --corners mos_tt,mos_ss,mos_ff -j 3` on 2026-12-22, which gave
the same figures.

| corner | gap 1-3 (ns) | gap 3-1 (ns) | gap 2-4 (ns) | gap 4-2 (ns) | underlap (ns) | duty 1 (%) | duty 2 (%) | edge (ns) | power (uW) | rest (V) | rest (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | 1.693 | 0.765 | 0.935 | 0.508 | 0.096 | 51.80 | 48.25 | 0.780 | 30.2 | 0.227 | 0.000357 |
| mos_ss | 1.803 | 0.817 | 1.005 | 0.537 | 0.108 | 51.93 | 48.13 | 0.814 | 27.7 | 0.263 | 0.000340 |
| mos_ff | 1.609 | 0.712 | 0.871 | 0.488 | 0.085 | 51.73 | 48.33 | 0.754 | 33.2 | 0.190 | 0.000386 |

| corner | skew (ns) | runts | first ph1 | late margin (ns) | early margin (ns) |
|---|---|---|---|---|---|
| mos_tt | -0.3 | 0 | 1 | 0.967 | 1.132 |
| mos_tt | 0.3 | 0 | 1 | 0.376 | 1.726 |
| mos_ss | -0.3 | 0 | 1 | 0.924 | 1.277 |
| mos_ss | 0.3 | 0 | 1 | 0.333 | 1.869 |
| mos_ff | -0.3 | 0 | 1 | 0.995 | 1.021 |
| mos_ff | 0.3 | 0 | 1 | 0.402 | 1.615 |

| corner | drop (V) | efficiency (%) | vterm max (V) |
|---|---|---|---|
| mos_tt | 0.380 | 83.05 | 3.468 |
| mos_ss | 0.449 | 82.86 | 3.478 |
| mos_ff | 0.334 | 82.69 | 3.452 |

Extracted with parasitics "rc", from `signoff run signoff/clkgen.toml`, which ended SIGNOFF PASS
on 2026-12-22 on this sizing and layout. CI repeats this run and prints its table. The rest
columns come from two later runs of `signoff run signoff/clkgen.toml -j 3` on 2026-12-22 with the
rest bench described in Benches. Magic named the nets of clkgen differently in the two
extractions, and rest_v was the same to six digits and rest_ua to within 0.25 pA. Both runs
ended SIGNOFF PASS.

| corner | gap 1-3 (ns) | gap 3-1 (ns) | gap 2-4 (ns) | gap 4-2 (ns) | underlap (ns) | duty 1 (%) | duty 2 (%) | edge (ns) | power (uW) | rest (V) | rest (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | 2.566 | 1.083 | 1.416 | 0.740 | 0.117 | 52.73 | 47.34 | 1.191 | 44.9 | 0.241 | 0.000349 |
| mos_ss | 2.781 | 1.176 | 1.549 | 0.797 | 0.135 | 52.97 | 47.09 | 1.269 | 41.8 | 0.277 | 0.000335 |
| mos_ff | 2.393 | 0.990 | 1.298 | 0.696 | 0.102 | 52.57 | 47.50 | 1.132 | 48.5 | 0.204 | 0.000370 |

| corner | skew (ns) | runts | first ph1 | late margin (ns) | early margin (ns) |
|---|---|---|---|---|---|
| mos_tt | -0.3 | 0 | 1 | 1.694 | 1.309 |
| mos_tt | 0.3 | 0 | 1 | 1.097 | 1.907 |
| mos_ss | -0.3 | 0 | 1 | 1.736 | 1.487 |
| mos_ss | 0.3 | 0 | 1 | 1.140 | 2.089 |
| mos_ff | -0.3 | 0 | 1 | 1.638 | 1.163 |
| mos_ff | 0.3 | 0 | 1 | 1.037 | 1.756 |

| corner | drop (V) | efficiency (%) | vterm max (V) |
|---|---|---|---|
| mos_tt | 0.433 | 68.24 | 3.450 |
| mos_ss | 0.510 | 67.90 | 3.437 |
| mos_ff | 0.383 | 68.19 | 3.445 |

Extraction adds 0.2 to 0.9 ns to the gaps, about 15 uW to the power and about 0.014 V to the
resting level. The tightest rows are clkgen_power (48.5 uW against 50 uW at mos_ff),
phases_duty1 (52.97 % against 55 % at mos_ss) and rest_level (0.277 V against 0.3 V at mos_ss).
The stage clocked by clkgen gives 67.9 to 68.2 % against 69.6 to 70.1 % with ideal clocks
(doubler_stage datasheet), so the generator and its edges cost about 2 points. The whole run
took 2 min 48 s of wall time and 12 min 50 s of CPU on 8 cores.

The phases bench drives en from an ideal source. en supplies ph2's pull-up, so a real driver of en
lengthens the underlap, and with select's en buffer the underlap misses phases_underlap at mos_ss.

## Layout

![clkgen](clkgen.png)

The picture is written by `manystage layout clkgen` with the GDS. The seven gates sit in one row
of the logic cells' height (13.27 um), west to east in the order of the gate table, with the
PMOS of ph2 and ph3 in their own NWell on en at the east end. The router wires every net but the
rails on Metal2 to Metal4. The cell is 484.8 um2 (from signoff's LVS), and clean in the kit's DRC
deck and in LVS.

## Faults

| fault | patch | build | must fail | result |
|---|---|---|---|---|
| no_overlap_delay | ph4 takes n0 twice and ph3 takes ph1, so the delay cell drops out | netlist, layout | spec:phases_gap_24 | caught: -0.007 to 0.053 ns at the three corners |
| short_nand | the input NAND takes the library nand2's sizes | netlist, layout | spec:phases_gap_31 | caught: 0.195 to 0.247 ns at the three corners |
