# select

select orders every mode change of pump2. It takes the pump requests P_1 = NOT D1 and
P_2 = NOT D2, gates the two clkgens through en1 and en2, drives B_1 (the lower rail of the SPDTs
of C_1 and B_2), and writes the SPDTs of C_1, B_2 and C_2. It runs from the 3.3 V supply alone
and holds its own power-on reset.

Each stage steps through four registers on the falling edge of clk. The rail register raises
the stage's V_L rail (B_1 for stage 1, a set of B_2's SPDT for stage 2), the run register is
en, the wait register counts the periods that the clock has run with the rail up, and the write
register is the command of C_n's SPDT. Every register takes its next state at each fall of clk,
so every wait is a whole number of clock periods and no delay line sets one.

B_1 and every SPDT write follow their register half a period later, while clk is high. A write
is therefore a pulse of about 24.9 ns in the high half of every period, repeated while its
register holds, and a set never meets its reset. A repeated pulse finds the SPDT's 3.3 V latch
already in its state and moves nothing (spdt datasheet, Ports).

## Ports

| port | direction | function |
|---|---|---|
| d1, d2 | input | code; a change is taken at the next fall of clk and must then hold for 14 periods |
| clk | input | the 20 MHz pump clock, which must run while VDD is up |
| en1, en2 | output | en of each stage's clkgen, from a register through two inverters |
| b1 | output | B_1, 0 V or VDD |
| set_c1, reset_c1 | output | writes of C_1's SPDT |
| set_b2, reset_b2 | output | writes of B_2's SPDT |
| set_c2, reset_c2 | output | writes of C_2's SPDT |
| vdd, vss | supply | VIN and ground |

## Registers

| register | next state (at each fall of clk) | drives |
|---|---|---|
| ready | not vlow and (ready or fresh) | holds por on after vlow falls until the refresh |
| rail1 | w1 or run1 or (rail1 and (write1 or wait1)) | b1, half a period later |
| run1 | w1 and rail1 | en1 |
| wait1 | not clear1 and rail1 and (run1 or write1) | write1, and holds rail1 |
| write1 | fresh or (not clear1 and run1 and wait1 and (w1 or write1)) | set_c1 or reset_c1, half a period later |
| rail2 | fresh or (not clear2 and (w2 or run2 or (rail2 and (write2 or wait2)))) | set_b2 or reset_b2, half a period later |
| run2 | w2 and (rail2 or run2) | en2 |
| wait2 | fresh or (not clear2 and rail2 and (run2 or write2)) | write2, and holds rail2 |
| write2 | fresh or (not clear2 and run2 and rail2 and wait2 and (w2 or write2)) | set_c2 or reset_c2, half a period later |

The requests, the clears and the refresh are these.

| signal | equation | meaning |
|---|---|---|
| w1 | (P_1 and not por and (not rail2 or (rail1 and P_2))) or (rail1 and rail2 and (D2 or por)) | stage 1 starts only while stage 2's rail is down, stays on while stage 2 is wanted, and is held while stage 2 leaves |
| w2 | P_2 and not por and ((P_1 and write1 and rail1) or (D1 and (run2 or (not rail1 and not write1)))) | stage 2 starts once stage 1 has settled at its code, and keeps running through the domino |
| clear1 | rail2 and not run2 and wait2 and not write2 and run1 and P_1 | the tail of stage 2's bypass under a running stage 1 that stays wanted (00 to 01) |
| clear2 | (rail1 and not run1 and not write1 and not wait1) or (write1 and not rail1 and not por) | stage 1 drops its rail under a running stage 2 (the domino), and the first period after the power-on reset |
| fresh | por and not rail1 and not run1 and not run2 | the power-on reset once both clocks and B_1 are down |
| por | vlow or not ready | the power-on reset |

All registers are static: a transmission gate writes each latch over a weak keeper, so select
holds its state while clk stands still. None has an asynchronous set or reset, so en moves only
just after a fall of clk (clkgen datasheet, Enable).

## Rules

| rule | how select keeps it | from |
|---|---|---|
| every SPDT is written from P_n, and set and reset never meet | writes are pulses in the high half of clk from one register each | DR-1, DR5-6 |
| enable stage n: raise its V_L rail, keep C_n reset through the collapse, start its clock, set C_n a counted number of periods later | rail, run, wait and write rise one period apart; C_n's reset pulses repeat until write rises | DR5-1 |
| bypass stage n: stop its clock, reset C_n, lower B_n one or two periods later | run falls, write one period later, rail two periods after write | DR2-2, DR7-4 |
| a stage is enabled only while every stage above it is bypassed | w1 waits for rail2 low; 10 to 00 and 10 to 01 bypass stage 2 first | DR7-1 |
| 01 to 10 passes through 11 | w2 waits for rail1 and write1 low | DR7-1 |
| stage 2 is bypassed before stage 1 | w1 holds stage 1 while stage 2's rail is up and stage 2 leaves | review R3 |
| 00 to 10 is the domino: B_2 and C_2 held reset and written back, B_2 before C_2 | clear drops rail2 and write2 as B_1 falls while run2 holds; then rail2, wait2 and write2 rise again | DR7-5 |
| no change of a 3.3 V latch into the state that its HV latch holds at full span | every write but the domino's and the release's opposes the state that the last write left; in the domino B_2 and C_2 are reset as B_1 falls, two periods after C_1's reset, and whether their spans have collapsed by then is pump2's to show (pump2:case:bypass_order) | DR5-2 |
| no set latch left flipped by a fast rise of V_H | at 00 to 01, clear1 resets C_1 once C_2 is reset beneath it, and C_1 is set again two periods later | DR7-3 |
| each en from a register on the falling edge of clk through two inverters, reset only while en is low | the run registers have no reset; the power-on reset clears them through their next state | DR6-4, DR6-6 |
| the power-on reset clears select, holds en1, en2 and B_1 low, brings every SPDT to its code-11 state, then enables the stages in order | see Power-on reset | DR2-4, review R5 |

At 00 to 01 C_1 is written again because of the spdt's vh_step bench: a rise of V_H by 1.3 V in
5 ns turns a set latch over at every corner. Bypassing stage 2 lets VOUT's charge lift O1 that
fast under a set C_1, which may flip with its 3.3 V latch still set, so that no later write
could bring it back. select therefore resets C_1 one period after C_2's reset, when O1 has
settled near VIN and C_1's span is small, and sets it again once stage 1 has pumped for two
periods, as in an enable.

## Changes

Register edges are counted from the first fall of clk after D changes. en moves at the edge, B_1
and the SPDT writes half a period later.

| change | order of the outputs |
|---|---|
| 11 to 01 | 1 B_1 up; 2 en1 up; 4 C_1 set |
| 11 to 00 | 1 B_1 up; 2 en1 up; 4 C_1 set; 5 B_2 set; 6 en2 up; 8 C_2 set |
| 11 to 10 | 1 B_2 set; 2 en2 up; 4 C_2 set |
| 01 to 11 | 1 en1 down; 2 C_1 reset; 4 B_1 down |
| 01 to 00 | 1 B_2 set; 2 en2 up; 4 C_2 set |
| 01 to 10 | 1 en1 down; 2 C_1 reset; 4 B_1 down; 5 B_2 set; 6 en2 up; 8 C_2 set |
| 00 to 11 | 1 en2 down; 2 C_2 reset; 4 B_2 reset; 5 en1 down; 6 C_1 reset; 8 B_1 down |
| 00 to 01 | 1 en2 down; 2 C_2 reset; 3 C_1 reset; 4 B_2 reset; 5 C_1 set |
| 00 to 10 | 1 en1 down; 2 C_1 reset; 4 B_1 down, B_2 and C_2 reset; 5 B_2 set; 7 C_2 set (en2 stays up) |
| 10 to 11 | 1 en2 down; 2 C_2 reset; 4 B_2 reset |
| 10 to 01 | as 10 to 11, then 5 B_1 up; 6 en1 up; 8 C_1 set |
| 10 to 00 | as 10 to 01, then 9 B_2 set; 10 en2 up; 12 C_2 set |

## Waits

The waits come from 110 exploratory runs of doubler_stage with its clkgen, a real spdt on the
switch gate, a 60/0.5 um bypass PMOS and 50 pF, at the three corners, 0 and 200 uA, with the
stage at IN = 3.3 V and at IN = 6.6 V, on the schematic (2026-12-22). These runs are outside the
repository. The span below is OUT_n minus the raised rail, which C_n's SPDT sees.

| figure | 0 uA | 200 uA |
|---|---|---|
| span one period after en rises | 0.94 to 1.09 V | 0.64 to 0.92 V |
| span two periods after en rises | 1.22 to 1.26 V | 1.13 to 1.15 V |
| stalled span | 1.22 to 1.30 V | 1.16 to 1.22 V |
| OUT_n after C_n reset, 1 period / 2 periods | 4.25 to 4.41 V / 4.07 to 4.21 V | 4.16 to 4.29 V / 3.93 to 4.06 V |
| O1 within 0.1 V of VIN after B_1 falls (domino) | 26 to 52 ns | 26 to 52 ns |
| VOUT settled after B_1 falls (domino) | 40 to 62 ns | 40 to 61 ns |
| C_2's span two periods after B_2 is written back | at least 1.10 V | at least 1.10 V |

The SPDT is signed off for a write at a span of 1.0 V (spdt datasheet, span_error). One period
of clock leaves 0.64 V at 200 uA, and two periods at least 1.13 V, so C_n is set two and a half
periods after en rises (the wait register, then the high half of the next period). Every write
at one, two and three periods landed on V_H in these runs, so the count keeps a margin of one
period.

With C_n reset onto a raised rail, the switch conducts as a diode and OUT_n stops 0.5 to 0.6 V
above IN_n at no load, but sinks under IN_n within about 300 ns at 200 uA while the rail stays up.
B_n is therefore lowered two periods after C_n's reset, the longer of the one or two periods that
DR7-4 allows and well inside those 300 ns. That leaves 3.7 to 4.1 V across the switch and C_n's
SPDT for a few ns as the rail falls, against 3.9 to 4.3 V after one period. The peak is pump2's
stretch row (peak_terminal_stretch) and stays open there.

In the domino, O1 and VOUT settled within 62 ns of the fall of B_1 in the settling runs (where
B_2 and C_2 were reset as en1 fell), so B_2 is written back one period after B_1 falls. C_2 then waits two periods, as an enabled stage does, because its span
grows from near 0 V as stage 2 pumps VOUT up again.

## Power-on reset

Two PMOS diodes over a 0.3/40 um NMOS hold sense about two PMOS thresholds under VDD. An NMOS on
sense against a 0.3/20 um PMOS load takes level down once VDD passes about two PMOS and one NMOS
threshold, and a schmitt and an inverter give vlow. vlow is high below that level whatever the
ramp, and again whenever VDD falls back under it. It clears the ready register, and por is high
while vlow is high or ready is low.

While por is high the requests w1 and w2 are low, so select bypasses both stages in the order of
a change to 11, stage 2 first, within seven periods. Once both clocks and B_1 are down, fresh
sets write1, rail2, wait2 and write2, so the three SPDTs are written set, and ready. por falls
once vlow has fallen and ready is set, so the bypass and the refresh are done at a working VDD
however fast VDD rose, and however far a dip outran them on its way down. In the first period
after por falls, write1 drops, and clear2 drops rail2, wait2 and write2, so every
SPDT is written reset, a change of its 3.3 V latch, and lands in its code-11 state whatever its
two latches woke in. The stages are then enabled as from code 11.

The release writes its resets at a span of about the VDD of the release, 2.0 to 2.5 V where the
detector sets it and more where the refresh outlasts the detector on a fast ramp. A latch whose
HV side woke on V_L takes that reset as a change into its held state (DR5-2), at less than the
full span. pump2's power-up bench measures the terminal peak of that write
(pump2:case:power_on_reset).

## Limits

The rows are the project's, set from the rules above and from the cells that select drives.

| row | figure | limit | reason |
|---|---|---|---|
| sequence_violations | sequence.violations | 0 | every rule above, judged on each of the 12 changes |
| sequence_changes | sequence.changes | at least 12 | the bench runs every change once |
| sequence_set_wait | sequence.set_wait_min_periods | at least 2 periods | the span of C_n's SPDT passes 1.0 V after two periods of clock with C_n reset (Waits) |
| sequence_lower_wait_min, _max | sequence.lower_wait_min_periods, _max_periods | 1 to 2 periods | DR7-4 |
| sequence_domino_wait | sequence.domino_wait_min_periods | at least 1 period | O1 and VOUT settle within 62 ns of the fall of B_1 |
| sequence_overlap | sequence.overlap_ns | 0 ns | set and reset never high together (spdt datasheet, Ports) |
| sequence_pulse | sequence.pulse_min_ns | at least 5 ns | ten steps of 0.5 ns (spdt datasheet, Ports) |
| sequence_runts | sequence.runts | 0 | every en edge inside clkgen's window, on real clkgens |
| sequence_spdt_rail | sequence.spdt_error_max_v | at most 0.2 V | every SPDT lands on its commanded rail, as the locked rail row asks |
| power_on_violations | power_on.violations | 0 | the power-on rules, after a ramp and after a dip, at each code |
| power_on_forced | power_on.forced_errors | 0 | every forced register held its forced state until let go (DR7-2) |
| power_on_release | power_on.release_max_v | at most 2.7 V | the detector lets go under VIN's lowest 3.0 V, with margin |
| power_on_time | power_on.time_to_code_us | at most 1 us | the code reached soon after VDD passes 3.0 V |

## Benches

Both benches run the extracted select from a VDD ramp with clk at 20 MHz, with a 0.5 ns maximum
step. The measures are `python3 -m manystage.measure sequence` and `power_on`
(manystage/measure/select.py). They sample every level at the end of each clock period and every
write in its high half, and judge each rule period by period.

| bench | deck | stimulus | figures |
|---|---|---|---|
| sequence | benches/sequence.sp | VDD ramps in 0.5 us; from 0.615 us the code runs 11 01 00 10 00 11 10 01 11 00 01 10 11, 12 periods each, D moving 10 ns after a rise of clk; each en into a real clkgen with its phases loaded as the stage loads them, B_1 into the lower rail of two real SPDTs, each write into a real SPDT whose rails hold a 3.3 V span | the rule checks of each period, the waits as measured, pulse widths and overlap, the runts of both clkgens, every SPDT output against its commanded rail at the end of each code |
| power_on | benches/power_on.sp | VDD ramps in 1 us, dips to 1 V from 1.5 to 2 us and returns at 2.7 us; D at one of the four codes; each output into a capacitor of about its load; every register held on its keeper node by a switched source in the state opposite to its reset and let go at 460 ns | forced nodes 5 ns after they are let go, the rules while and after the reset, the detector's release, the time from VDD's last pass of 3.0 V to the code |

## Results

Extracted with parasitics "c", from `signoff run signoff/select.toml`, which ended SIGNOFF PASS
on 2026-12-22 on this sizing and layout, with its planted fault caught, after the SPDT's mp_h
became 0.3 / 4 um (pump2 datasheet, Known limits). CI repeats this run and prints its table.

| figure | mos_tt | mos_ss | mos_ff |
|---|---|---|---|
| sequence: rule violations over the 12 changes | 0 | 0 | 0 |
| C_n set after en rises (periods) | 2.5 | 2.5 | 2.5 |
| B_n lowered after C_n's reset (periods) | 2 | 2 | 2 |
| domino: B_2 written back after B_1 falls (periods) | 1 | 1 | 1 |
| longest change (periods, 10 to 00) | 12 | 12 | 12 |
| narrowest write pulse (ns) | 24.90 | 24.92 | 24.90 |
| set and reset both high (ns) | 0 | 0 | 0 |
| runts of the two clkgens | 0 | 0 | 0 |
| largest en delay after a fall of clk (ns) | 1.92 | 2.52 | 2.18 |
| SPDT output off its commanded rail (mV) | 4.4 | 4.9 | 3.6 |
| power_on: rule violations, each of the four codes | 0 | 0 | 0 |
| power_on: forced registers lost | 0 | 0 | 0 |
| detector release (V) | 2.23 | 2.46 | 2.00 |
| code reached after VDD passes 3.0 V (us, largest of the four codes) | 0.30 | 0.35 | 0.25 |

The slow ramps run outside CI on the same extraction, at mos_ss, with `signoff sim
signoff/select.toml power_on --corner mos_ss --at tramp=10u --at d1=0,1 --at d2=0,1` and with
`--at tramp=100u --at d1=0 --at d2=0`, on 2026-12-22. At each of the four codes with the 10 us
ramp, and at code 00 with the 100 us ramp (about 30 minutes of simulation), every forced register
held, no rule broke, the detector let go at 2.32 to 2.46 V, and the code was reached 0.35 us or
less after VDD passed 3.0 V.

On the "rc" extraction, `signoff sim signoff/select_rc.toml power_on --corner mos_ss --at d1=0
--at d2=0` took 25 minutes on 2026-12-22 and gave the figures of the "c" run at code 00: no rule
broken, no forced register lost, the detector letting go at 2.457 V (2.458 V on "c"), and the
code reached 0.345 us after VDD passed 3.0 V (0.345 us on "c"). `signoff sim signoff/select_rc.toml
sequence --corner mos_ss` took 94 minutes and met every sequence row with the "c" run's figures:
no rule broken over the 12 changes, the same waits, writes of 24.93 ns, no runt, en up to 2.54 ns
after a fall of clk, and every SPDT within 10.6 mV of its rail.

en moves up to 2.5 ns after a fall of clk at mos_ss, later than the dffr path of clkgen's gate
bench, and the real clkgens of the sequence bench still show no runt, because ph2 rises later on
the extracted clkgen as well.

## Devices

select holds 333 MOS (tests/test_select.py counts them), against the 100 that the architecture
budgets for it (CI and budgets). The rules need four events a clock period apart in each stage,
and a static register of two latches takes 12 MOS, so the nine registers alone take 108. The
review's fixes (R3 to R5 in the design review) added the holds and clears that order the two
stages, and the register that holds the power-on reset until its refresh. A dynamic register would take 8, but would lose its state if clk
stopped. The count stands in signoff/pending (manystage:budget:select_mos), and the simulation
budget page recounts pump2 with it.

`manystage size` writes the sizes from fixed rules, one a kind of gate (manystage/size/logic.py,
SELECT_RULES).

| kind | NMOS W / L (um) | PMOS W / L (um) | rule |
|---|---|---|---|
| latch transmission gate | 1 / 0.6 | 2 / 0.5 | writes the latch over its keeper, about eleven times stronger |
| latch keeper | 0.3 / 2 | 0.3 / 2 | long and narrow, so the transmission gate writes it at every corner |
| inverter, en buffer | 1 / 0.6 | 2 / 0.5 | the library inverter, as in clkgen's gate bench |
| complex gate | 1 / 0.6 each | 2 / 0.5 each | series devices are not widened at 20 MHz |
| clkb and B_1 drivers | 2 / 0.6 | 4 / 0.5, two fingers | sharp clock edges for the latches, and B_1 into two SPDTs' lower rail |
| sense | 0.3 / 40 | 1 / 0.5 | about a microampere through the two PMOS diodes |
| level | 1 / 0.6 | 0.3 / 20 | sets where level falls, and its current |
| schmitt | 1 / 0.6 | 2 / 0.5 | the library schmitt |

## Layout

![select](select.png)

The picture is written by `manystage layout select` with the GDS. The gates stand in their listed
order in five rows of the logic cells' height, each with its own rails, 15 um apart, and every
net is wired by the project's router. The rails of all rows are joined east of the rows. The
bottom row holds the power-on reset with its long-channel devices. The cell is 106.2 um wide
and 74.2 um tall (7,879 um2 from signoff's LVS).

## Known limits

D must be held for 14 periods (0.7 us) after a change. A change of D within a sequence can break
an ordering rule for a period, the DR7-1 case among them, though every such change ends in the
commanded code (88 of 432 cases in the cycle model of these equations, the design review's R6).

Stage 2's rail rises one period after C_1's set and its clock one period later. In a pump with no
capacitor on O1, the review saw O1's ripple flip C_1 and B_2 at that start (R1), which pump2 must
show or rule out (pump2:case:stage2_start).

The slow ramps of 10 us and 100 us run outside CI (see Results), because a clocked run of select
costs about 13 s per simulated us (manystage:select_slow_ramps).
