# doubler_stage

doubler_stage is one cross-coupled voltage doubler of pump2, after the four-phase doubler of
Fig. 6(a) in "An Efficient, Wide-Output, High-Voltage Charge Pump With a Stage Selection Circuit
Realized in a Low-Voltage CMOS Process" (Luo, Yu, Ker), section II. It lifts its input IN by one
VDD. Two pump banks (cp1 on node ta, cp2 on node tb) are charged from IN through the NMOS pair and
pushed up by their bottom-plate drivers, and the cross-coupled PMOS pair passes the higher of ta
and tb to OUT. The NMOS gates are driven apart from the PMOS gates by a small doubler of their
own (mn_ga and mn_gb with the boost banks cp3 and cp4), so each NMOS sees a full VDD of gate
drive and turns off before its pump node rises.

Every device keeps every terminal pair within one VDD in steady state, at IN = 3.3 V (stage 1)
and IN = 6.6 V (stage 2 of pump2).

## Ports

| port | direction | function |
|---|---|---|
| in | input | stage input (VIN for stage 1, O1 for stage 2) |
| out | output | stage output, in + VDD less the drop |
| ph1, ph2 | input | bottom-plate clocks of cp1 and cp2, 0 to VDD, opposite phases |
| ph3, ph4 | input | bottom-plate clocks of cp3 and cp4, high only inside the low phase of ph1 and ph2 |
| vdd | supply | 3.3 V for the bottom-plate drivers |
| vss | supply | ground and substrate |

The clocks of the stage bench are these, with 0.5 ns edges at 20 MHz.

| clock | high from | high until |
|---|---|---|
| ph1 | 0 | T/2 |
| ph2 | T/2 | T |
| ph3 | T/2 + 2 ns | T - 2 ns |
| ph4 | 2 ns | T/2 - 2 ns |

## Devices

The sizing is in sizing/pump2.json. The tub group sits in one nBuLay tub tied to out, with the
NMOS in an isolated PWell tied to in and the PMOS in NWell tied to out. The 3.3 V group sits
outside the tub, with NMOS on the substrate and PMOS in an NWell at vdd.

| device | kind | W / L (um) | fingers | group | drain, gate, source, body |
|---|---|---|---|---|---|
| mn_a, mn_b | sg13_hv_nmos | 8 / 0.6 | 4 | tub | ta, ga, in, in (mn_b on tb, gb) |
| mn_ga, mn_gb | sg13_hv_nmos | 2 / 0.6 | 1 | tub | ga, gb, in, in (mn_gb on gb, ga) |
| mp_a, mp_b | sg13_hv_pmos | 24 / 0.5 | 8 | tub | ta, tb, out, out (mp_b on tb, ta) |
| mn_d1b, mn_d2b | sg13_hv_nmos | 12 / 0.6 | 6 | 3.3 V | driver output stage of cp1, cp2 |
| mp_d1b, mp_d2b | sg13_hv_pmos | 30 / 0.5 | 10 | 3.3 V | driver output stage of cp1, cp2 |
| mn_d1a, mn_d2a | sg13_hv_nmos | 3 / 0.6 | 1 | 3.3 V | driver input stage of cp1, cp2 |
| mp_d1a, mp_d2a | sg13_hv_pmos | 6 / 0.5 | 2 | 3.3 V | driver input stage of cp1, cp2 |
| mn_d3b, mn_d4b | sg13_hv_nmos | 2 / 0.6 | 1 | 3.3 V | driver output stage of cp3, cp4 |
| mp_d3b, mp_d4b | sg13_hv_pmos | 5 / 0.5 | 2 | 3.3 V | driver output stage of cp3, cp4 |
| mn_d3a, mn_d4a | sg13_hv_nmos | 1 / 0.6 | 1 | 3.3 V | driver input stage of cp3, cp4 |
| mp_d3a, mp_d4a | sg13_hv_pmos | 2 / 0.5 | 1 | 3.3 V | driver input stage of cp3, cp4 |

| bank | top plate | bottom plate | units of 20 x 20 um cap_cmim | nominal |
|---|---|---|---|---|
| cp1 | ta | b1 | 24 | 14.5 pF |
| cp2 | tb | b2 | 24 | 14.5 pF |
| cp3 | ga | b3 | 2 | 1.2 pF |
| cp4 | gb | b4 | 2 | 1.2 pF |

The gate lengths are the shortest that the process specification rates for 3.3 V (sections 2.4
to 2.6), 0.6 um for sg13_hv_nmos and 0.5 um for sg13_hv_pmos. The bottom plate (Metal5) of every
unit is on the driver side, because its parasitic to the substrate is the larger one and costs
only driver power there.

## Hand sizing

The pump capacitance was chosen first, from the overstress rows rather than from the output.
When ph1 falls, ta drops by one VDD from the level it reached while it delivered charge, so it
swings below IN by the droop I / (2 f C) until mn_a turns on. At that moment tb has just been
pushed to IN + VDD, and mp_a sees |Vgd| = VDD + I / (2 f C), clamped near 0.3 V above VDD by
mn_a's drain junction. The droop must stay well below the 0.33 V between the supply and the
3.63 V limit. At 16 units per bank the stage bench gave 3.55 V at mos_ss, at 24 units 3.46 V
and at 32 units 3.42 V. These came from schematic runs of benches/stage.sp through
manystage.sim.ngspice on 2026-12-21 (vin 3.3 V, 200 uA), with only the unit count of cp1 and cp2
changed. The script that set the counts was not kept. 24 units keep 0.17 V of margin at a
third less area than 32.

The figures below are at mos_ss with cap_bcs, 200 uA and 20 MHz, with VDD = 3.3 V. They are
computed by manystage/model/hand.py, the equations of "Analysis and Optimization of
Switched-Capacitor DC-DC Converters" (Seeman, Sanders), sections II and III.

| quantity | equation | value |
|---|---|---|
| unit capacitor | 0.9 (1.5 fF/um2 x 400 um2 + 40 aF/um x 80 um) | 542.9 fF |
| pump capacitance C | 24 units | 13.03 pF |
| R_SSL | 1 / (2 f C) | 1919 ohm |
| Rn (mn_a) | 1.51 kohm um x (0.6 / 0.45) / 8 um | 252 ohm |
| Rp (mp_a) | 6.4 kohm um x (0.5 / 0.4) / 24 um | 333 ohm |
| Rd (mean of mn_d1b and mp_d1b) | (168 + 267) / 2 | 217 ohm |
| R_FSL | Rn + Rp + Rd | 802 ohm |
| Rout | sqrt(R_SSL^2 + R_FSL^2) | 2080 ohm |
| output drop | I Rout | 0.416 V |
| output ripple, 50 pF at out | I / (2 f Cout) | 100 mV |
| bottom-plate ratio alpha | Metal5 to substrate over the MIM area capacitance | 0.78 % |
| bottom-plate loss | 2 alpha C VDD^2 f | 44 uW |

The on-resistances are measured on this kit at |Vgs| = 3.3 V and the shortest drawn length and
scaled by the length ratio. The bottom-plate ratio takes Metal5 to the substrate as the series
stack of the area capacitances of the process specification, section 2.17 (Metal1 to substrate
37 aF/um2, then four metal-to-metal gaps of 68 aF/um2), which gives 11.6 aF/um2. The
schematic netlist holds no plate parasitics, so this loss appears only after extraction.

The hand drop agrees with ngspice within 1 % at each corner (schematic: 0.373, 0.420 and
0.337 V against 0.370, 0.416 and 0.335 V at mos_tt, mos_ss and mos_ff). tests/test_hand.py
repeats the comparison at mos_ss.

## Budgets

pump2 must give at least 8.0 V from 3 x 3.3 V = 9.9 V in code 00, which leaves 1.9 V for the
two stages in series, 0.95 V each. 0.1 V per stage is held back for what pump2 adds (the
wiring between the stages, the clock generator's edges and the SPDT and bypass leakage), so
the stage row stage_drop is at most 0.85 V.

pump2 must reach 50 % efficiency. At the lowest passing output of 8.0 V and 200 uA the input
power may be at most 3.2 mW. Ideal conversion draws (N + 1) VIN I = 1.98 mW, which leaves
1.22 mW of losses. 0.22 mW is held back for the clock generator, the select logic and the three
SPDTs, so each stage may lose 0.5 mW beyond ideal conversion. A stage at vin = 3.3 V with the
largest allowed drop (out = 5.75 V) then draws 6.6 V x 200 uA + 0.5 mW = 1.82 mW for 1.15 mW
out, so the row stage_efficiency is at least 63 %. At vin = 6.6 V the same loss gives 72 %, so
the row is looser there.

| row | figure | limit | source |
|---|---|---|---|
| overstress_vterm | stage.vterm_max_v | at most 3.63 V | locked specification |
| stage_drop | stage.drop_v | at most 0.85 V | project, from the pump2 vout row |
| stage_efficiency | stage.eff_pct | at least 63 % | project, from the pump2 efficiency row |

## Stage bench

benches/stage.sp feeds the stage from ideal clocks and sources, with a 50 pF capacitor on out.
The load is 0 A until the end of the first window and 200 uA after it. Each window is the last
20 clock periods (1 us) of a 2 us settling time. The deck prints vout0_v (no load), vout_v,
drop_v, pin_uw, pout_uw and eff_pct (power from IN, VDD and all four clocks). A post script
(python3 -m manystage.measure vterm) reads the raw file and the netlist under test and prints
vterm_max_v, the largest |Vgs|, |Vgd|, |Vds|, |Vgb|, |Vdb| or |Vsb| of any MOS inside both
windows, and names the worst device and pair in post.log.

## Results

Schematic, from `signoff sim signoff/doubler_stage.toml stage --schematic` on this sizing.

| corner | vin (V) | vout at 0 A (V) | vout at 200 uA (V) | drop (V) | efficiency (%) | vterm max (V) |
|---|---|---|---|---|---|---|
| mos_tt | 3.3 | 6.578 | 6.227 | 0.373 | 85.1 | 3.447 |
| mos_tt | 6.6 | 9.878 | 9.527 | 0.373 | 89.8 | 3.447 |
| mos_ss | 3.3 | 6.578 | 6.180 | 0.420 | 85.0 | 3.464 |
| mos_ss | 6.6 | 9.878 | 9.480 | 0.420 | 89.7 | 3.464 |
| mos_ff | 3.3 | 6.579 | 6.263 | 0.337 | 85.0 | 3.434 |
| mos_ff | 6.6 | 9.879 | 9.563 | 0.337 | 89.6 | 3.434 |

The worst device is mp_a (|Vgd|) at every corner, as the hand sizing expects.

Extracted (parasitics "c"), from `signoff run signoff/doubler_stage.toml`, which ended
SIGNOFF PASS on this sizing and layout. CI repeats this run and prints its table.

| corner | vin (V) | drop (V) | efficiency (%) | vterm max (V) |
|---|---|---|---|---|
| mos_tt | 3.3 | 0.414 | 71.7 | 3.403 |
| mos_tt | 6.6 | 0.414 | 79.5 | 3.403 |
| mos_ss | 3.3 | 0.464 | 71.5 | 3.415 |
| mos_ss | 6.6 | 0.464 | 79.4 | 3.415 |
| mos_ff | 3.3 | 0.374 | 71.7 | 3.394 |
| mos_ff | 6.6 | 0.374 | 79.5 | 3.394 |

Extraction costs about 13 points of efficiency. The extracted netlist of that run (the same as
`signoff extract signoff/doubler_stage.toml` writes) holds 0.22 pF from b1 to
vss and 0.18 pF from b2 to vss (1.5 % and 1.2 % of a pump bank, against 0.78 % in the hand
calculation), 57 fF between b1 and b2 and 44 fF between ta and tb, which swing in opposite
phases and so cost four times their value, 0.1 pF from ta and tb to vss, and 0.14 pF from the
boost bottom plates to vss. Together they switch about 13.6 pF V^2 per period, 270 uW at
20 MHz, which is the measured loss beyond the schematic. The hand bottom-plate ratio is about
half of the extracted one, because the section 2.17 stack leaves out the fringe of each unit
and the Metal5 straps between units, so the hand loss of 44 uW is low by about a factor of 2.
This is open as manystage:model:bottom_plate_ratio in signoff/pending. The stage still keeps
0.1 mW of its 0.5 mW loss budget.

## Layout

![doubler_stage](doubler_stage.png)

The picture is written by `manystage layout doubler_stage` with the GDS. The pump bank (cp1 and
cp2, 48 units in ABBA columns) sits at the origin inside its ring of dummy units, whose plates are
shorted and tied to vss. The switch tub with its guard ring is above it on the left, the boost
bank (cp3 and cp4) with its own dummy ring to its right, and the row of bottom-plate drivers
below. The cell is 240.0 um wide and 294.6 um tall (70,706 um2, from signoff's LVS).

The rings check (rules/rings.py) finds 52 active units, 46 dummies and one tub on this layout
and no violation. The three planted faults (no_dummy_ring, no_guard_ring and half_pump_bank)
each fail their check in `signoff run`.
