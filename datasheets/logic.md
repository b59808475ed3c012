# Logic cells

The logic cells are the 3.3 V gates from which clkgen and the select logic of pump2 are built.
Every cell is drawn from sg13_hv_nmos and sg13_hv_pmos alone, with the NMOS on the substrate at
vss and the PMOS in an NWell at vdd, in one row of the same height, so that cells can be placed
side by side with their rails joined. No kit standard cell is used.

| cell | function | ports | MOS |
|---|---|---|---|
| inv | y = not a | a y vdd vss | 2 |
| nand2 | y = not (a and b) | a b y vdd vss | 4 |
| nor2 | y = not (a or b) | a b y vdd vss | 4 |
| invg | y = not a while en is high; y rests low while en is low | a en y vdd vss | 2 |
| nor2g | y = not (a or b) while en is high; y rests low while en is low | a b en y vdd vss | 4 |
| delay | y = not a, about 1.5 ns later (long channels) | a y vdd vss | 2 |
| schmitt | y = not a, with about 1 V of hysteresis | a y vdd vss | 6 |
| dffr | q takes d at a rising edge of clk; r high clears q at once | d clk r q vdd vss | 24 |

invg and nor2g take their pull-up from en instead of vdd, and their PMOS sit in an NWell of their
own on en. While en is low their output is not driven high and every leak of the PMOS drains
pulls it towards 0 V, so the output rests low without an inverted enable. clkgen uses this for
ph2 and ph3.

dffr is a master-slave flip-flop with transmission gates. Its master holds m1 through a NAND
with the inverted r, and its slave drives q through a NOR with r, so r high forces q low
whatever the clock does. Its inputs are d, clk and r, and its only output is q.

## Devices

`manystage size` writes every size from the fixed rules of manystage/size/logic.py. Every length
is the rated length (0.6 um for sg13_hv_nmos, 0.5 um for sg13_hv_pmos, process specification
sections 2.4 to 2.6) except in the delay cell.

| gate | NMOS W / L (um) | PMOS W / L (um) | used in |
|---|---|---|---|
| inverter | 1 / 0.6 | 2 / 0.5 | inv, invg, schmitt (each device), dffr (clock, r and the two feedback inverters) |
| nand2 | 2 / 0.6 in series | 2 / 0.5 in parallel | nand2, dffr (master) |
| nor2 | 1 / 0.6 in parallel | 4 / 0.5 in two fingers, in series | nor2, nor2g, dffr (slave) |
| transmission gate | 1 / 0.6 | 2 / 0.5 | dffr (four) |
| delay | 0.3 / 3 | 0.3 / 2 | delay |

## Limits

These rows are the project's, derived from what pump2 needs at 20 MHz. Each must hold at
mos_tt, mos_ss and mos_ff on Magic's netlist with parasitics "rc".

| row | limit | reason |
|---|---|---|
| inv_delay, nand2_delay, nor2_delay, invg_delay, nor2g_delay | at most 1.0 ns into four inv inputs | a path of ten gates then fits in 10 ns, well inside a half period of 25 ns |
| invg_rest, nor2g_rest | at most 0.2 V with en low | 0.35 V under the least NMOS threshold (0.55 V at mos_ff, device bench), so a resting output turns nothing on |
| delay_delay | 0.5 to 3 ns into one inv input | clkgen's gaps of at least 0.3 ns need the delay; more than 3 ns would eat the clock's high time |
| schmitt_high | at most 2.6 V | the rising threshold stays 0.7 V under VDD |
| schmitt_low | at least 0.7 V | the falling threshold stays above the NMOS threshold |
| schmitt_hysteresis | at least 0.3 V | a power-on reset must not chatter on supply noise |
| dffr_clk_q | at most 0.8 ns into four inv inputs | select drives each clkgen's en from a dffr clocked by an inverted clk; en must change within about 2 ns of a fall of clk (clkgen datasheet, Enable) |
| dffr_reset_q | at most 1.5 ns | a reset must settle well inside one clock period |
| dffr_setup | at most 2.0 ns | select's paths between flip-flops leave far more than this |
| dffr_hold | at most 1.0 ns | as setup; a negative hold (d may change just before the edge) meets it |

## Benches

Each input under test is driven by an inv, so its edge is real, and delays run from 50 % of the
input to 50 % of the output. A row that takes the larger of two edges or two inputs takes the
worse. invg and nor2g run with en tied to vdd. en carries their pull-up current, so a driver on en
slows their rising output.

| bench | deck | cells | figures |
|---|---|---|---|
| logic_gates | benches/logic_gates.sp | inv, nand2, nor2, invg, nor2g | delay of each input into four inv inputs; \|y\| of invg and nor2g with en low while a toggles |
| logic_delay | benches/logic_delay.sp | delay | delay into one inv input |
| logic_schmitt | benches/logic_schmitt.sp | schmitt | the input where y crosses vdd/2 on a 500 ns ramp up and down |
| logic_dffr | benches/logic_dffr.sp | dffr | clk to q and r to q into four inv inputs; setup and hold found by bisection inside the deck |

The setup and hold searches rerun the transient for each trial and halve the interval down to
5 ps. A trial passes when q takes the new value with a clock-to-q delay no more than 10 % over
its value at a long setup. A measure that finds nothing fails the run. The maximum step is
20 ps in logic_gates and logic_delay, 50 ps in logic_dffr and 0.1 ns in logic_schmitt. Against
a step ten times smaller, each figure moved by at most 3.4 ps (dffr setup, extracted, mos_tt) or
0.1 mV (schmitt), in `signoff sim signoff/logic.toml BENCH --at tmax=...` runs of 2026-12-22.

## Results

Extracted with parasitics "rc", from `signoff run signoff/logic.toml`, which ended SIGNOFF PASS
on 2026-12-22 on these layouts. CI repeats this run and prints its table.

| row | limit | mos_tt | mos_ss | mos_ff |
|---|---|---|---|---|
| inv_delay | at most 1.0 ns | 0.190 | 0.218 | 0.169 |
| nand2_delay | at most 1.0 ns | 0.256 | 0.295 | 0.227 |
| nor2_delay | at most 1.0 ns | 0.232 | 0.264 | 0.211 |
| invg_delay | at most 1.0 ns | 0.190 | 0.219 | 0.169 |
| nor2g_delay | at most 1.0 ns | 0.232 | 0.264 | 0.211 |
| invg_rest | at most 0.2 V | 0.150 | 0.147 | 0.152 |
| nor2g_rest | at most 0.2 V | 0.160 | 0.157 | 0.162 |
| delay_delay | 0.5 to 3 ns | 1.567 | 1.671 | 1.486 |
| schmitt_high | at most 2.6 V | 2.098 | 2.110 | 2.086 |
| schmitt_low | at least 0.7 V | 1.126 | 1.111 | 1.140 |
| schmitt_hysteresis | at least 0.3 V | 0.971 | 0.998 | 0.946 |
| dffr_clk_q | at most 0.8 ns | 0.583 | 0.670 | 0.519 |
| dffr_reset_q | at most 1.5 ns | 0.311 | 0.349 | 0.281 |
| dffr_setup | at most 2.0 ns | 0.236 | 0.273 | 0.215 |
| dffr_hold | at most 1.0 ns | -0.039 | -0.041 | -0.033 |

In nand2, nor2 and nor2g the b input is the slower one. The delay cell's rising output sets
delay_delay; its falling output alone takes 0.63 to 0.73 ns extracted. The rest rows come from
the dip of y when a falls while y floats. The tightest rows are dffr_clk_q at mos_ss (0.670 ns
against 0.8 ns, with 55 fF of wiring in the dffr) and nor2g_rest (0.162 V against 0.2 V).

## Layout

`manystage layout CELL` draws each cell with the SG13_dev PCells in one row between a Metal1 vss
rail on a ptap strip and a Metal1 vdd rail, 13.27 um from the bottom of one to the top of the
other in every cell. The project's router wires every net but the rails on Metal2 to Metal4
(manystage/layout/README.md). The areas from signoff's LVS are these.

| cell | area (um2) |
|---|---|
| inv, invg | 60.0 |
| nand2, delay | 95.4 |
| nor2, nor2g | 123.8 |
| schmitt | 130.8 |
| dffr | 477.8 |

Every cell is clean in the kit's DRC deck and matches its schematic in Magic and Netgen, in the
same sign-off run. No planted fault is listed for the logic cells; clkgen's two faults change the
sizes and connections of gates drawn by the same generator.
