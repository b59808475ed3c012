# pump2

pump2 is the two-stage, stage-selectable charge pump of the domino stage selection in "An
Efficient, Wide-Output, High-Voltage Charge Pump With a Stage Selection Circuit Realized in a
Low-Voltage CMOS Process" (Luo, Yu, Ker), sections II and III, cut to two stages. Two
doubler_stage cells sit in series from VIN through O1 to VOUT. Each stage has a PMOS bypass
switch from its input to its output, whose gate C_n an spdt drives between the stage's rails
B_n and OUT_n. A third spdt makes B_2 on the rails (B_1, O1), and select drives B_1, writes all
three SPDTs and enables the two clkgens in the order of its rules (select datasheet). The output
capacitor of 50 pF is made of cap_cmim units inside the cell. Every device is a 3.3 V device and
every supply of the logic is VIN.

| D1 D2 | stages pumping | VOUT at no load |
|---|---|---|
| 11 | none | 3.3 V |
| 01 | stage 1 | 6.6 V |
| 10 | stage 2 | 6.6 V |
| 00 | both | 9.9 V |

Only the schematic is built. The layout, the select and overstress benches and the sign-off of
pump2 stand in signoff/pending.

## Ports

| port | direction | function |
|---|---|---|
| vin | supply | 3.3 V input, and the supply of select, both clkgens and the bottom-plate drivers |
| vss | supply | ground and substrate |
| clk | input | 20 MHz clock, 0 to VIN |
| d1, d2 | input | stage code: D_n high bypasses stage n |
| vout | output | pump output, across the 50 pF output capacitor |

The nets o1, b1, b2, c1 and c2 are nets of the top cell, so a bench can probe them as
v(xdut.o1) and so on.

## Contents

cells/pump2.spice is written by `manystage netlist` from manystage/topology.py (pump) and
sizing/pump2.json. The instances repeat rather than multiply.

| instance | cell | connections |
|---|---|---|
| xsel | select | d1 d2 clk, en1 en2, b1, the set and reset of c1, b2 and c2 |
| xgen1, xgen2 | clkgen | clk, en_n, the four phases of stage n |
| xstage1 | doubler_stage | vin to o1 |
| xstage2 | doubler_stage | o1 to vout |
| xc1 | spdt | rails (b1, o1), output c1 |
| xb2 | spdt | rails (b1, o1), output b2 |
| xc2 | spdt | rails (b2, vout), output c2 |

| device | W / L (um) | fingers | drain, gate, source, body | sized by |
|---|---|---|---|---|
| mp_bypass1 | 55.5 / 0.5 | 19 | o1, c1, vin, o1 | on-resistance at mos_ss at most 6 % of one stage's Rout, gate under the 130 fF that the SPDT's output stage drives |
| mp_bypass2 | 55.5 / 0.5 | 19 | vout, c2, o1, vout | as mp_bypass1 |

| capacitor | plates | size | nominal |
|---|---|---|---|
| cout | vout, vss | 83 units of 20 x 20 um cap_cmim | 50.07 pF (45.06 pF at cap_bcs) |

pump2 holds 470 MOS against the 250 of the architecture's budget, because select holds 333
(select datasheet, Devices). tests/test_pump2.py counts them as a listed miss.

## Hand figures

`manystage size` writes the hand figures of every code in sizing/report.md (section pump2). They
follow the architecture's equations with the bypass switches in the load's path and the
control power of the nets that switch every period (clk and its inverse in select, the clock
input of both clkgens, every net of a running clkgen and the three repeated write pulses).

| figure, code 00 at mos_tt | hand (sizing/report.md) | schematic (`make pump2`, Results) |
|---|---|---|
| VOUT | 9.146 V | 9.140 V |
| drop 3 VIN - VOUT | 0.754 V | 0.760 V |
| losses beyond 3 VIN I | 226 uW | 411 uW |
| efficiency | 82.9 % without bottom plates, 74.8 % with them | 76.5 % |
| ripple | at most 100 mV | 22.8 mV |

The output matches within 1 %, so the hand Rout holds. The hand losses are 55 % of the
simulated ones, which is the shortfall that the stage bench already shows for one stage (hand
88.5 % against 84.6 % on the schematic, doubler_stage datasheet). The hand ripple assumes that
the output capacitor carries the load alone for half a period. In the cross-coupled stage one
PMOS delivers charge through each half period, so the capacitor only carries the difference and
the simulated ripple is about a quarter of that bound. tests/test_pump2.py holds the drop within
20 % and the hand losses between half and all of the simulated ones.

## Benches

Every bench starts from the power-up fixture benches/pump2_power_up.inc. VIN rises from 0 V in
0.5 us (the ramp of select's sequence bench) with D1 and D2 at the bench's code, the clock
runs from the start, and the 200 uA load switches on as VIN reaches 3.3 V. select's power-on reset runs, then select enables stage 1 and
stage 2 in turn. No .ic is placed on any net. The decks save only the nets that their figures
read and store only the measured window, and run with a 0.5 ns maximum step.

The window starts 100 clock periods (5 us) after the first clock edge and lasts 10 periods. The
count comes from one 10 us run of the steady deck's circuit at each corner (2026-12-22): the
mean of VOUT over each period stays within 1 mV of its final value from period 66 at mos_ss, 62
at mos_tt and 32 at mos_ff, where the pump has failed (see Known limits).

| bench | deck | code, load | figures |
|---|---|---|---|
| steady | benches/steady.sp | 00, 200 uA | vout_v and o1_v, means over the window |
| ripple | benches/ripple.sp | 00, 200 uA | ripple_mv, peak to peak of VOUT; branch_imbalance_mv, the mean of VOUT while clk is high less its mean while clk is low |
| efficiency | benches/efficiency.sp | 00, 200 uA | eff_pct, load power over the power of VIN, CLK, D1 and D2; pin_mw, pout_mw and pclk_uw (the clock's share) |

The measures of the three decks are checked on a stand-in of sources in place of pump2
(tests/cases/pump2_sources.spice), with a known imbalance of either sign, a known input power and
a stand-in without o1, which must fail.

## Limits

| row | figure | limit | source |
|---|---|---|---|
| vout | steady.vout_v | at least 8.0 V | locked |
| efficiency | efficiency.eff_pct | at least 50 % | locked |
| ripple | ripple.ripple_mv | at most 150 mV | locked |
| efficiency_stretch | efficiency.eff_pct | at least 60 % | locked, stretch |
| branch_imbalance | ripple.branch_imbalance_mv | within 10 mV either way | project (design review DR-4) |
| o1 | steady.o1_v | at least 5.75 V | project: stage 1 inside pump2 holds the stage_drop row of 0.85 V |

The select and overstress benches are not built yet, and their rows stand in signoff/pending
with the area and mim_max rows. The overstress rows and peak_terminal_stretch are listed there
as misses, because the built cells already exceed them.

## Results

Schematic, from `manystage sim --bench steady,ripple,efficiency --corners
mos_tt,mos_ss,mos_ff -j 5` (`make pump2`) on this sizing, run on 2026-12-22.

| figure | mos_tt | mos_ss | mos_ff |
|---|---|---|---|
| steady.vout_v | 9.140 V | 9.003 V | 7.447 V, missed |
| steady.o1_v | 6.211 V | 6.141 V | 4.537 V, missed |
| ripple.ripple_mv | 22.8 mV | 23.8 mV | 20.5 mV |
| ripple.branch_imbalance_mv | 2.28 mV | 2.77 mV | 2.36 mV |
| efficiency.eff_pct | 76.47 % | 76.35 % | 27.71 %, missed |
| efficiency.pin_mw | 2.391 mW | 2.358 mW | 5.376 mW |
| efficiency.pout_mw | 1.828 mW | 1.801 mW | 1.489 mW |
| efficiency.pclk_uw | 2.54 uW | 2.36 uW | 2.31 uW |

At mos_tt and mos_ss every row is met. At mos_ff C_1 and B_2 fall to V_L during the power-up,
bypass switch 1 shorts stage 1, and vout, o1 and efficiency miss (see Known limits). CI runs the
steady bench at mos_tt on the schematic in `make test`.

## Margins for the layout

Extraction moved doubler_stage at mos_tt from 84.6 % to 70.0 % at vin 3.3 V and from 89.4 % to
78.1 % at 6.6 V, which is about 0.29 mW more input power for each stage, and its drop by 0.05
to 0.06 V (doubler_stage datasheet, Results). Added to pump2's schematic figures at mos_tt and
mos_ss, that gives about 9.04 V and 61 % at mos_tt and 8.89 V and 60 % at mos_ss, against rows
of 8.0 V and 50 %. The ripple keeps about 126 mV of its 150 mV, and the branch imbalance 7 mV of
its 10 mV. The wiring between the cells and the output capacitor's own bottom plate are not in
that estimate, and mos_ff has no margin until the power-up holds.

## Known limits

pump2 writes C_2 at a stalled span and then pumps VOUT up by about 2.5 V under the set latch,
and stage 1 does the same to O1 under C_1 and B_2. Node h of a set SPDT follows its V_H only
through mp_h. With mp_h at its first size (0.3 / 20 um) C_2, then C_1, fell to V_L at every
corner and VOUT ended at 5.8 to 7.4 V. mp_h is now 0.3 / 4 um, which holds at mos_tt and mos_ss
(design review, P2-1).

At mos_ff the power-up into 00 still fails. C_1 leaves V_H after VIN has settled, at a span of
about 2.4 V, with h 0.7 V under O1's mean while O1 carries 1.2 V peak to peak of ripple at the
clock edges. The runs of the review of the mp_h change (design review, P2R-1) found the fault
depends on the ramp of VIN and on temperature: at mos_ff and 27 C ramps of 1, 1.75, 2 and 3 us
reached 9.23 V and a 1.5 us ramp failed at 7.45 V, and with a 2 us ramp at 85 C VOUT ended at
4.85 V (mos_ff), 4.45 V (mos_ff, VIN 3.0 V) and 6.68 V (mos_tt, VIN 3.0 V). The case stands in
signoff/pending as pump2:case:power_up, with the rows that miss at mos_ff.
