# spdt

spdt is the high-voltage single-pole double-throw of pump2, after Fig. 3 of "An Efficient,
Wide-Output, High-Voltage Charge Pump With a Stage Selection Circuit Realized in a Low-Voltage
CMOS Process" (Luo, Yu, Ker), section II. It drives a bypass switch gate to either rail of its
stage, V_H or V_L, which lie 3.3 V apart anywhere between 0 and 9.9 V, with 3.3 V devices only.
A set pulse puts out on V_H and a reset pulse puts it on V_L. pump2 uses three of them, for C_1,
B_2 and C_2.

The pulses write a set-reset latch in the 3.3 V group, whose outputs q and qb drive the bottom
plates of two coupling capacitors, cp on latch node h and cq on latch node x. A change of that
latch moves both plates by VDD in opposite directions, as the paper drives them with in and inb,
and kicks h and x about 3.1 V apart, far past the trip of the latch between V_L and V_H. A pulse
that finds the 3.3 V latch already in its state moves no plate, so a repeated pulse never
disturbs the output. The output stage is an inverter of x between V_H and V_L.

A diode string from h to V_L holds the domino. When V_L falls under a held V_H, the span grows,
the string pulls h down against the weak mp_h, and the latch trips about 1 V under V_H, so out
follows V_L and turns the bypass switch on. At a 3.3 V span the string passes tens of nA.

## Ports

| port | direction | function |
|---|---|---|
| set | input | 0 to VDD pulse, puts out on vh |
| reset | input | 0 to VDD pulse, puts out on vl |
| vh | supply | upper rail, OUT_n of the stage |
| vl | supply | lower rail, B_n of the stage, 3.3 V under vh |
| out | output | the bypass switch gate, on vh or vl |
| vdd | supply | 3.3 V for the set-reset latch |
| vss | supply | ground and substrate |

The cell is written as follows.

| rule | value |
|---|---|
| pulse width | at least 10 steps of 0.5 ns; the benches use 50 ns |
| set and reset | never high together, because the latch gives neither priority |
| state at power-up | q low (out on vl), in every mismatch run of the review (DR5-6) |
| a latch whose span collapses | keep it reset through the collapse and set it once the span has regrown, because a collapsed latch regrows on vl (DR5-1) |

## Devices

`manystage size` writes the sizes from fixed rules, one a device (sizing/report.md, section
SPDT). The tub group sits in one nBuLay tub tied to vh, with the NMOS in an isolated PWell tied
to vl and the PMOS in NWell at vh. The 3.3 V group sits outside the tub. Every length is at
least the rated 0.6 um (sg13_hv_nmos) or 0.5 um (sg13_hv_pmos). The cell holds 17 MOS, against
a limit of 18 that tests/test_spdt.py checks.

| device | W / L (um) | fingers | group | drain, gate, source, body | job |
|---|---|---|---|---|---|
| mn_set | 4 / 0.6 | 2 | 3.3 V | qb, set, vss, vss | pulls qb low on set |
| mn_reset | 4 / 0.6 | 2 | 3.3 V | q, reset, vss, vss | pulls q low on reset |
| mp_q, mn_q | 2 / 0.5, 1 / 0.6 | 1 | 3.3 V | q, qb, vdd or vss | inverter qb to q, drives cp |
| mp_qb, mn_qb | 2 / 0.5, 1 / 0.6 | 1 | 3.3 V | qb, q, vdd or vss | inverter q to qb, drives cq |
| mp_h | 0.3 / 4 | 1 | tub | h, x, vh, vh | holds h on vh, weaker than the string above a span of 5.4 to 6.3 V, and strong enough that h follows vh as a started stage pumps it up |
| mp_x | 4 / 0.5 | 2 | tub | x, h, vh, vh | with mn_x, sets the trip of h about 1 V under vh |
| mn_h | 0.3 / 5 | 1 | tub | h, x, vl, vl | holds h on vl, weak enough that a kick on h stands |
| mn_x | 0.3 / 10 | 1 | tub | x, h, vl, vl | holds x on vl |
| mn_s1 to mn_s5 | 6 / 0.6 | 3 | tub | diode string h, s1, s2, s3, s4, vl; bodies vl | pulls h down when the span grows |
| mp_o, mn_o | 4 / 0.5, 2 / 0.6 | 2, 1 | tub | out, x, vh or vl | output inverter |

| capacitor | top plate | bottom plate | size |
|---|---|---|---|
| cp | h | q | one 20 x 20 um cap_cmim unit |
| cq | x | qb | one 20 x 20 um cap_cmim unit |

The bottom plates (Metal5) are on the 3.3 V side. A top plate sees at most the highest rail,
about 10 V, against the MIM breakdown of at least 15 V in the process specification (section
2.12).

## Hand figures

`python3 -m manystage.model.spdt` prints the hand figures of manystage/model/spdt.py, on the
project's device data (benches/devices.sp). The kick is VDD C / (C + Cpar) with the gates and
junctions on the node. The trip is where mn_x and mp_x carry the same square-law current at a
6.6 V span (V_L 3.3 V, V_H 9.9 V). The string current is that of five diodes in series with body
effect, exponential below threshold, at a 3.3 V span. The follow time is the time the string and
mn_h take to pull h to the trip against mp_h, then the edge of x (mp_x into cq) and the output's
edge into 130 fF.

| figure | mos_tt | mos_ss | mos_ff | simulated |
|---|---|---|---|---|
| kick on h | 3.102 V | 3.090 V | 3.111 V | 3.143 V at mos_ff, 0.157 V short of VDD against 0.189 V by hand |
| kick on x | 3.165 V | 3.157 V | 3.172 V | 3.145 V at mos_ff, 0.155 V short of VDD against 0.128 V by hand |
| trip of h at a 6.6 V span | 8.710 V | 8.620 V | 8.775 V | 8.922 V at mos_ff |
| string current at a 3.3 V span | 8.8 nA | 1.7 nA | 48.1 nA | 49.5 nA at mos_ff |
| domino follow time | 26.4 ns | 35.8 ns | 19.5 ns | 22.7 ns at mos_ff; 29.75, 42.25 and 22.25 ns on the domino bench (schematic) |

The simulated figures at mos_ff are printed by tests/test_spdt_hand.py, which runs a small deck
of its own (tests/cases/spdt_hand.sp) and holds each hand figure within 30 % of it. The kicks are
compared by their shortfall under VDD, where a factor of 2 in the parasitic capacitance shows. The domino bench's string figure (below) is the current of its V_L source, which
also carries the leakage of the other devices, so it is an upper bound of the string's.

## Limits

The locked rows of the specification hold on the rails bench at vl = 3.3 V and 6.6 V. The other
rows are the project's, set from what pump2 needs.

| row | figure | limit | source |
|---|---|---|---|
| rail_error | rails.err_max_v | at most 0.2 V | locked |
| rail_error_mismatch | rails.err_max_v, 30 samples | at most 0.2 V in each | locked |
| overstress_vterm | rails.vterm_max_v | at most 3.63 V | locked |
| span_error | span.err_max_v at a 1.0 V span | at most 0.2 V | project |
| collapse_error | collapse.err_max_v | at most 0.2 V | project |
| collapse_vterm | collapse.vterm_max_v | at most 3.63 V | project |
| domino_start | domino.start_err_v | at most 0.2 V | project |
| domino_follow | domino.follow_ns | at most 50 ns | project |
| domino_string_start | domino.string_start_na | at most 100 nA | project |
| domino_string_end | domino.string_end_na | at most 100 nA | project |
| domino_vterm | domino.vterm_max_v | at most 6.7 V | project |
| vh_step_error | vh_step.err_max_v | at most 0.2 V | project |

A latch whose span collapsed while its stage was enabled holds the span near one threshold
(design review DR2-1), so it must land on its rail at a 1.0 V span as well as at 3.3 V, with the
same 0.2 V as the locked row. The collapse bench asks the same after a collapse and regrowth, and
its terminal voltages at the regrown 3.3 V span must meet the locked 3.63 V.

In the domino, stage 2 keeps pumping into VOUT while O1 has fallen. Until C_2 reaches V_L, every
half period puts stage 2's devices across about 6.6 V once more, so out must follow V_L within
one clock period, 50 ns at 20 MHz (design review DR-6). The string must not load the stage: at
100 nA on a 9.9 V rail it costs 1 uW, under 0.1 % of pump2's output power. At the end of the
domino the span is 6.6 V by the bench's construction, so domino_vterm only asks that no terminal
lies outside the rails (the span plus 0.1 V). domino_start holds each output on its written rail
before the fall, so a latch that could not be written cannot pass the follow row by sitting on
V_L already (design review DR5-5).

At 00 to 01, VOUT's charge flows into O1 and lifts it by 1 to 2 V within nanoseconds, under the
set SPDTs of C_1 and B_2, whose V_L is held (design review DR7-3). A set latch must keep out on
V_H through such a rise, with the same 0.2 V as the rail rows, because a flip of C_1 stalls
stage 1. The row holds from the start of a 1.3 V rise in 5 ns until 1 us after it, long enough
to show a slow flip.

## Benches

Every bench feeds the cell from ideal pulses with 0.5 ns edges and loads out with a 60/0.5 um
sg13_hv_pmos gate tied to vh (about 130 fF, a bypass switch of about 100 ohm). Each saves the
ports and the terminal nodes of every MOS in the netlist under test, which `python3 -m
manystage.measure saves` lists, and runs with a 0.5 ns maximum step.

| bench | deck | stimulus | figures |
|---|---|---|---|
| rails | benches/rails.sp | vl and vh = vl + 3.3 V held; reset at 0.1 us, set at 0.5 and 0.9 us, reset at 1.3 and 1.7 us | err_high_v, err_low_v and err_max_v in the last 0.2 us before each next pulse (`python3 -m manystage.measure rails`), vterm_max_v in the same windows |
| span | benches/rails.sp | the same at span = 1.0 V, vl = 3.3 V | the same |
| domino | benches/domino.sp | vh 9.9 V; xa written onto vh and xb onto vl; vl falls 6.6 to 3.3 V in 5 ns at 1.3 us | start_err_v and string_start_na in 1.1 to 1.3 us; follow_ns, the last time after the fall that an output lies more than 0.2 V from vl; string_end_na and vterm_max_v in 2.1 to 2.3 us |
| collapse | benches/collapse.sp | xa reset and xb set at 0.1 us; vl steps from 3.3 to 6.6 V at 0.9 us, vh ramps from 6.6 to 9.9 V over 1.9 to 2.9 us; then xa set and xb reset at 3.0 us | err_max_v against the commanded rail and vterm_max_v in 3.3 to 3.5 us |
| vh_step | benches/vh_step.sp | vl 3.3 V held, vh 6.6 V; reset at 0.1 us, set at 0.5 us; vh rises to 7.9 V in 5 ns at 1.3 us and is held | err_max_v, the largest \|out - vh\| in 1.3 to 2.3 us (`python3 -m manystage.measure vh_step`); err_end_v, the same at 2.3 us; vterm_max_v in the same window |

The second set and the second reset of the rails bench find the 3.3 V latch already in their
state, so the windows after them show that a repeated pulse leaves out where it was.

On the vh_step bench, err_end_v tells a flip from the lag of out behind the edge of vh. A latch
that stands ends near 0 V, and one that flipped ends on vl, 4.6 V under vh. vterm_max_v is read
but not judged there, because the grown rails put their whole 4.6 V span across the output stage.

## Results

Schematic, from `manystage sim --bench rails,span,domino,collapse,vh_step --corners
mos_tt,mos_ss,mos_ff -j 3` on this sizing, run on 2026-12-22. Extracted with parasitics "rc",
from `signoff run signoff/spdt.toml`, which ended SIGNOFF OPEN on this sizing and layout on
2026-12-22, with two listed misses: a planted fault (see Faults) and the vh_step row at mos_ff
(see Known limits). CI repeats the sign-off and prints its table.

| figure | netlist | mos_tt | mos_ss | mos_ff |
|---|---|---|---|---|
| rails.err_max_v, every run | schematic | 4.7 uV | 5.6 uV | 4.1 uV |
| rails.err_max_v, vl 3.3 and 6.6 V | extracted | 8.2 uV | 10.6 uV | 6.6 uV |
| rails.vterm_max_v, both rail pairs | schematic | 3.3011 V | 3.3012 V | 3.3011 V |
| rails.vterm_max_v, both rail pairs | extracted | 3.3032 V | 3.3036 V | 3.3029 V |
| span.err_max_v | schematic | 32.9 uV | 35.8 uV | 30.0 uV |
| span.err_max_v | extracted | 21.3 uV | 25.9 uV | 17.7 uV |
| collapse.err_max_v | schematic | 1.1 uV | 1.3 uV | 0.9 uV |
| collapse.err_max_v | extracted | 1.8 uV | 2.3 uV | 1.4 uV |
| collapse.vterm_max_v | extracted | 3.3010 V | 3.3011 V | 3.3009 V |
| domino.follow_ns | schematic | 29.75 ns | 42.25 ns | 22.25 ns |
| domino.follow_ns | extracted | 31.75 ns | 44.75 ns | 23.75 ns |
| domino.string_start_na | schematic | 8.2 nA | 2.8 nA | 48.7 nA |
| domino.string_start_na | extracted | 10.2 nA | 6.6 nA | 50.1 nA |
| domino.string_end_na | extracted | 0.14 nA | 0.10 nA | 0.25 nA |
| domino.start_err_v | extracted | 4.6 nV | 17.1 nV | 16.3 nV |
| domino.vterm_max_v | extracted | 6.6000 V | 6.6000 V | 6.6000 V |
| vh_step.err_max_v | schematic | 0.119 V | 0.020 V | 4.600 V |
| vh_step.err_max_v | extracted | 0.097 V | 0.015 V | 4.600 V |

The rail errors are those of a static CMOS output with no DC load, so every sample lands on its
rail or misses it by the whole span. In the 30 mismatch samples of sign-off (mos_tt, both rail
pairs, 60 runs) err_max_v lies between 7.8 and 8.7 uV, and in the schematic runs of `manystage
sim` (all three corners, 186 runs) between 3.5 and 5.6 uV: every sample lands on its rail.

At mos_tt and mos_ss the set latch of the vh_step bench stands the 1.3 V rise, and out lags the
edge of vh by at most 0.12 V. At mos_ff it flips and ends on V_L.

The exploratory runs of the design reviews (DR4-2, DR5-1) add what the benches do not hold: out
follows V_L for falls from 5 ns to 3 us, holds when both rails fall together, and holds under
up to 2 V peak to peak of 20 MHz ripple on V_L.

## Faults

| fault | patch | entry | result |
|---|---|---|---|
| short_diodes | ties h, the string's top node, to V_L in the topology | spec:overstress_vterm | miss, as the architecture's analysis expects: vterm_max_v stays 3.300 V at every corner, because every terminal stays within the span. Listed in signoff/pending. |
| short_diodes_domino | the same | spec:domino_start | fails: xa cannot be written onto V_H |
| no_guard_ring | the tub is drawn without its guard ring | the rings check | fails with RING.guard |

## Layout

![spdt](spdt.png)

The picture is written by `manystage layout spdt` with the GDS. The two coupling capacitors sit
in one row inside a ring of ten dummy units on vss, with the set-reset latch in a row below them.
The tub with its guard ring stands to the east, with the diode string at its foot, then mn_h,
mn_x and mn_o in the isolated PWell and mp_h, mp_x and mp_o in the NWell. The cell is 120.5 um
wide and 87.2 um tall (10,508 um2, from signoff's LVS). The rings check finds two active units,
ten dummies and one tub, and no violation.

## Known limits

At mos_ff and 85 C, outside the CI corners, a write at a 1.4 V span followed by a regrowth to a
3.9 V span ends on V_L, and the string passes 115 nA at a 3.3 V span (DR5-3). At mos_ss and 0 C
the string trips only above a 5.8 to 6.0 V span (DR5-4). The crossings of the specification
(fast and hot at VIN 3.0 V, slow and cold) were run once in the review and pass. These runs were
made with mp_h at 0.3 / 20 um, and the crossings stay open (manystage:crossings). A change of the 3.3 V latch into the
state that the HV latch already holds kicks a node past its rail for a few ns (DR5-2), which
select avoids by the order of DR5-1.

A set latch does not stand a fast rise of V_H under a held V_L at mos_ff, so the vh_step row
misses there and is listed in signoff/pending (DR7-3). Node h is held by cp on the static q and
follows V_H only through mp_h. A fast rise puts h past the trip, mp_x pulls x up and out falls to
V_L. mp_h was 0.3 / 20 um until pump2 was run, and then flipped at every corner. At 0.3 / 4 um it
lets h follow the rise of VOUT after C_2 is set in pump2 (design review, P2-1), and the string
still trips the latch in the domino within 50 ns. With the first mp_h, a span above 4.7 to 4.8
V at mos_ff (5.2 to 5.3 V at mos_tt) tripped the string, as in the domino; that exploratory run
was not repeated with 0.3 / 4 um. select writes C_1 again at 00 to 01, once C_2 has been reset
beneath it (select datasheet, Rules), so a latch that flips is set afresh.

The stronger mp_h moves the span at which the string trips the latch. In the review of that
change (design review, P2R-2), with V_L falling slowly on the schematic:

| corner | mp_h 0.3 / 20 um | mp_h 0.3 / 4 um |
|---|---|---|
| mos_ss, 0 C | 5.94 V | 6.44 V |
| mos_ss, 27 C | 5.80 V | 6.33 V |
| mos_ss, 85 C | 5.41 V | 6.03 V |
| mos_tt, 27 C | 5.32 V | 5.87 V |
| mos_ff, 27 C | 4.82 V | 5.37 V |

At VIN 3.0 V the domino's span is 6.0 V, so at mos_ss and 0 or 27 C the latch no longer trips
and the string draws about 7 uA, and at mos_tt the follow takes 52.75 to 58.75 ns against 50 ns.
These are crossings outside the CI corners (manystage:crossings). In pump2's own domino, select
resets C_2 while its span is still at most 4.1 V, so the string does not act there. A latch that
was set before its span collapsed regrew on V_H in 3 of 54 runs of the same review (VIN 3.6 V,
0 and 27 C), so only a latch held reset through the collapse, as select holds it (DR5-1), is
known to regrow on V_L.
