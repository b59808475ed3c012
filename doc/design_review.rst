Design review
=============

This table follows every finding of the design reviews of the architecture through to the
test or run that shows it is gone. A finding whose part is not built yet names the row of
signoff/pending that keeps it open. Severity is high where a row of the specification could
pass on a broken design, and medium where a limit or a rating could be missed.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The rails row measures a non-inverting SPDT. Fed with D_n directly, code 00 puts both
       bypass switches on and VOUT near 4 V.
     - high
     - The select logic writes each SPDT from the pump request P_n = NOT D_n.
     - The SPDT's sense: the spdt rails bench sets OUT onto V_H and resets it onto V_L (rows
       rail_error and rail_error_mismatch, spdt sign-off). select is not built: row
       pump2:spec:select_spdt_rail.
   * - DR-2
     - Latches that are never written, and the span of C_2's SPDT that collapses at 01 to 00,
       leave VOUT near 6.6 V or 8.0 V.
     - high
     - One power-up fixture for every pump2 bench, set and reset pulses, and a refresh of every
       SPDT a fixed count of periods after each mode change. The SPDT now holds its command in a
       3.3 V latch, so a write is a change of that latch (DR5-1).
     - The spdt collapse bench (written wrong, span collapsed and regrown, one commanded pulse)
       and span bench (writes at a 1.0 V span), spdt sign-off. pump2 parts: rows
       pump2:spec:select_vout_2stage and pump2:case:latch_collapsed_span.
   * - DR-3
     - Settling measured against the output's own final mean passes a latch that lands wrong,
       and a short 00 phase hides a slow settling.
     - high
     - The locked rows select_vout_2stage and select_spdt_rail, and a 00 phase of 24 us.
     - Not built. Row pump2:spec:settle_1to2.
   * - DR-4
     - A stage-2 pump bank drawn with half its units moves the ripple by only 20 to 30 mV,
       because the 50 pF output capacitor sets the ripple.
     - high
     - The project row branch_imbalance in pump2, and the half_output_bank fault.
     - doubler_stage: fault half_pump_bank must fail lvs (signoff/doubler_stage.toml).
       pump2: rows pump2:faults:half_pump_bank and pump2:spec:branch_imbalance.
   * - DR-5
     - A shorted diode string and a switch gate on B_1 cannot fail a steady overstress row.
     - high
     - The bypass_gate_vss fault, and the overstress sweep that reaches code 10 from 00.
     - Not built. Rows pump2:faults:bypass_gate_vss, short_diodes and bypass_gate_b1.
   * - DR-6
     - A balanced SPDT latch trips at mid-span, where the diode string is too weak at mos_ss.
     - medium
     - A skewed latch: mp_x (4/0.5) against mn_x (0.3/10) puts the trip of h about 1 V under
       V_H, and the weak mp_h (0.3/20) loses to the string (five 6/0.6 diodes) once the span
       passes about 5.2 V (mos_tt), whatever the rate of the fall (DR4-2). mp_h is 0.3/4 since
       P2-1, and the domino rows still hold at the three corners.
     - The spdt domino bench, spdt sign-off: domino_follow (at most 50 ns), domino_string_start
       and domino_string_end (at most 100 nA), domino_start and domino_vterm.
   * - DR-7
     - A planted sizing fault is undone when only size writes netlists, and a sizing input
       taken from extraction is missing on a clean clone.
     - medium
     - netlist and layout read only sizing/pump2.json. size writes it and the netlists made
       from it, and reads no build output. The bottom-plate ratio comes from the unit's
       geometry and the stack of the process specification, section 2.17.
     - CI step fresh (make fresh) runs size and netlist and compares sizing/ and cells/ with
       the committed files. tests/test_netlist.py. tests/test_plate.py holds the geometric
       ratio within 20 % of the extracted b1 to vss. The nmos_min_width fault is open
       (pump2:faults:nmos_min_width).
   * - DR-8
     - A 3.3 V driver drawn in the stage tub sees 9.9 V from gate to body, and its NMOS source
       forward-biases the tub's PWell.
     - medium
     - Two well groups per cell. The drivers are the 3.3 V group, outside the tub, with NMOS on
       the substrate and PMOS in an NWell at VDD. The sizing records each device's group.
     - The stage bench at vin 3.3 V and 6.6 V prints vterm_max_v over every terminal pair and
       names the worst device. LVS of doubler_stage compares every body net.
   * - DR-9
     - An optimiser picks gate lengths below the lengths rated for 3.3 V.
     - medium
     - The rated floors (0.6 um sg13_hv_nmos, 0.5 um sg13_hv_pmos, process specification
       sections 2.4 to 2.6) are held in manystage/kit.py, checked on every sizing load, and
       are the shortest length that size searches.
     - tests/test_sizing.py with tests/cases/short_switch.json (0.45 um) and
       pmos_just_short.json (0.49 um), and the floor itself passing. tests/test_size.py checks
       the committed sizing against the floors.
   * - DR-10
     - A well limit parser that accepts a source/drain junction row passes the 9.9 V tub.
     - medium
     - kitdoc accepts only a well-to-substrate condition.
     - Not built. Row manystage:kitdoc.
   * - DR-11
     - pump2 sign-off needs about 110 CPU minutes of simulation against about 100 for all of CI.
     - high
     - The simulation budget page, refilled from measurements, and the levers listed there.
     - The simulation budget page holds the doubler_stage measurements and the pump2 prediction. CI prints
       each step's time. Row manystage:budget:pump2.
   * - DR-12
     - Saving every node of pump2 costs about 200 MB per simulated us.
     - high
     - Decks save only ports, labelled nets and MOS terminal nets, and store only the windows.
     - benches/stage.sp saves the ports, the supply currents and the MOS terminal nodes that
       ``python3 -m manystage.measure saves`` lists from the netlist under test (12 on the
       schematic, 142 on the "rc" netlist), and stores from the first window on. The list
       fails above 900 nodes (tests/test_measure.py). CI prints each step's peak memory. pump2
       is not built.
   * - DR-13
     - Model grid points outside the pump's range miss by far more than 10 %.
     - medium
     - Every grid point lies inside the range, and the full grid runs outside CI.
     - Not built. Row manystage:model.

Findings of the second review
-----------------------------

These four cases were found by reading the plan, not by simulation. Each concerns pump2, select
or the SPDT, none of which is built, so none could be simulated yet. Each held for the plan as
written, and its rule below is part of the description of the part it names. Each is a row of
signoff/pending until the part is built and the named bench shows it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - DR2-1
     - At 01 to 00, C_2's latch comes up low by mismatch, switch 2 conducts once VOUT is a
       threshold above 6.6 V, VOUT sticks near 8 V and the span stays at 1 to 1.5 V, so the one
       refresh never meets a recovered span.
     - high
     - The SPDT must write correctly at a span of one threshold. The select logic repeats the
       refresh, B_2 before C_2, until the spans recover. The collapse bench runs with the real
       stage and bypass switch, with the latch forced wrong first. With the SPDT built, a
       collapsed latch regrows on V_L, so select holds its 3.3 V latch reset through the
       collapse and sets it once the stage's clock runs (DR5-1).
     - The SPDT's part: span_error (1.0 V span) and collapse_error, spdt sign-off. The rest:
       row pump2:case:latch_collapsed_span.
   * - DR2-2
     - At 01 to 11, B_1 (a plain inverter of D1) falls to 0 V at once while the output capacitor
       holds O1 at 6.6 V, so the SPDTs of C_1 and B_2 span 6.6 V and switch 1 sees |Vgs| of
       6.6 V. 00 to 10 is worse.
     - high
     - select drives B_1. To bypass a stage, its switch turns on with B_n still high, and B_n is
       lowered as OUT_n falls. 00 to 10 goes through 01 and 11. The peak row records code 10.
     - Not built. Row pump2:case:bypass_order.
   * - DR2-3
     - Code 10 reached from 00 can leave switch 2 on across the pumping stage (VOUT near 4 to
       5 V), and no row reads VOUT or the SPDT rails in code 10.
     - high
     - The overstress bench gets project rows for VOUT and the rail error of every SPDT at the
       end of each code, 10 from 00 and from 11 included, at both loads.
     - Not built. Row pump2:case:code10_pumps.
   * - DR2-4
     - Nothing in pump2 makes the power-up refresh (its ports are VIN, VSS, CLK, D1, D2 and
       VOUT), and select has no reset, so the state that registers wake in decides every row.
     - high
     - A power-on reset inside pump2 clears select and runs a full refresh for the present D
       code. Power-up is tested in all four codes with the select registers and SPDT latches
       forced to wrong states.
     - Not built. Row pump2:case:power_on_reset.

Findings of the review of the revised plan
------------------------------------------

These five findings concern the sign-off of extracted netlists and the simulation budget. Three
are built for doubler_stage. DR3-1 and DR3-3 belong to the sign-off of pump2 and stay on
signoff/pending until pump2 is built.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR3-1
     - A fault drawn in the layout alone fails LVS, so ``signoff extract`` writes no netlist to
       merge, and a build that copies the clean merged netlist passes the ripple row on 50 pF.
     - high
     - Such a fault builds ``make gds`` only, and its patch empties ``merged`` in the copy's
       configuration, so its rows run on Magic's own netlist.
     - Not built. Row pump2:case:layout_fault_netlist.
   * - DR3-2
     - Counting every run of CI, the sign-off of pump2 needs about 230 CPU minutes, over 110
       minutes on 2 cores.
     - high
     - The simulation budget is counted from measured rates, overstress faults run on short
       rows, and the levers are fewer switching devices and settle counts from measurement.
     - The simulation budget page holds the measured rates of doubler_stage, the 2-core CI run
       and the counted pump2 estimate. Row manystage:budget:ci_2core while the estimate is
       over 60 minutes.
   * - DR3-3
     - With ``extracted`` set to the merged file, ``signoff extract`` returns the project's own
       netlist, so a merge would run on its own output, and on a clean clone the file is missing.
     - high
     - ``extracted = "$merged"`` with ``merged`` in [vars], and ``make extracted`` runs
       ``signoff extract -D merged=`` to get Magic's netlist. The merged file carries the hash
       of its GDS.
     - Not built. Row pump2:case:merged_netlist_source.
   * - DR3-4
     - ``signoff sim`` names its folder after the configuration and bench and empties it, so
       parallel corner calls collide and sequential ones keep only the last corner.
     - medium
     - ``manystage sim`` makes one ``signoff sim`` call per configuration with every bench and
       corner, ``-j N`` and ``--out build/sim/CELL``, and reads spec/values.csv.
     - tests/test_sim.py (two benches of one cell make one call, and the stage bench at three
       corners on the schematic). ``make test`` runs the stage bench through ``manystage sim``.
   * - DR3-5
     - The specification asks for R and C extraction, and with parasitics "rc" a net comes in
       pieces that the terminal-voltage measure could not find.
     - medium
     - doubler_stage is signed off with parasitics "rc". The measure saves the terminal nodes
       named in the netlist under test and maps each piece (NET__*) back to its net, and a
       piece it cannot map fails. pump2 uses "c" on the merged netlist, with one "rc" run
       outside CI beside it.
     - tests/test_measure.py (a piece mapped, the worst over two pieces in both orders, an
       unmappable piece failing) and the sign-off of doubler_stage in CI. Row pump2:pex:rc.

Findings of the reviews of the SPDT
-----------------------------------

The SPDT could not be built as the plan described it, so its design changed twice, and each
proposal was read by one fresh reviewer who had no part in it. The reviewers read the
requirements, the plan and the proposal, and checked cases by simulation on the schematic
(ngspice, exploratory decks outside the repository).

The first proposal wrote the latch with the leading edge of each pulse through plates that
returned slowly to VDD, and caught the domino with an NMOS whose gate held V_L's earlier level on
a MIM. Two findings of its review (DR4-1 and DR4-2) ended it. The second proposal is the cell as
built: a 3.3 V set-reset latch drives Cp and Cq with complementary levels, as the paper drives
them with in and inb, and the string itself trips the skewed latch.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR4-1
     - The slowly returning plates rose to 5.4 V when their latch node rose, for 130 to 180 ns,
       across the plate drivers' 3.3 V devices, and a 1 V-span write failed once the pulses
       were 500 ns or more apart.
     - high
     - Dropped. A plate is driven by a 3.3 V latch output at every moment, so no plate floats.
     - spdt rails and span benches (pulses 0.4 us apart) and the 3.3 V devices in
       overstress_vterm.
   * - DR4-2
     - The V_L step detector reacted to the rate of V_L, not to the span: a fall of 150 ns or
       slower left the latch on V_H with 6.6 V across it, and 1 V of 20 MHz ripple on V_L
       flipped it.
     - high
     - Dropped. The string trips the latch once the span passes about 5.2 V. Simulated with
       falls from 5 ns to 3 us at every corner (all follow), falls of both rails together
       (all hold) and ripple on V_L up to 2 V peak to peak (holds).
     - domino bench (5 ns fall) in sign-off. The rate and ripple runs are exploratory and
       outside CI.
   * - DR4-3
     - The string had no part left once the detector caught the domino.
     - low
     - The string is the domino's trip (DR-6).
     - domino bench, and the short_diodes fault on domino_start.
   * - DR5-1
     - With the command held in a 3.3 V latch, a repeated pulse writes nothing. After a
       collapse the skewed latch regrows on V_L in every run, so a stage being enabled stays
       bypassed (span stalled at 1.2 to 1.6 V) if select only repeats the set pulse.
     - high
     - select keeps the 3.3 V latch of an SPDT whose span collapses at reset through the
       collapse and sets it once the stage's clock runs (a change of state, which kicks both
       nodes). With stage 2 as a source behind 1.25 kohm or 300 ohm, the real bypass switch and
       50 pF, C_2 written in that order ended on V_H in 72 of 72 runs over the three corners,
       0 and 200 uA, 0 to 85 C and VIN 3.0 to 3.6 V, and in 180 of 180 mismatch runs (30
       seeds, three corners, VIN 3.3 V at 27 C and 3.6 V at 85 C, 0 uA). These runs are
       exploratory and outside the repository.
     - collapse bench (xa is that order). The pump2 part is row
       pump2:case:latch_collapsed_span.
   * - DR5-2
     - A change of the 3.3 V latch into the state that the HV latch already holds kicks a node
       about 1.8 V past its rail, for a peak |Vgd| of 4.7 to 5.7 V (VIN 3.0 to 3.6 V). A normal
       write peaks at 3.46 to 3.49 V (3.80 to 3.83 V at VIN 3.6 V).
     - medium
     - None in the cell. With the order of DR5-1 select never sends such a change at full
       span. The settled rows are not affected.
     - collapse bench xb (such a change after a collapse, settled rows). The transient peak is
       pump2's stretch row: pump2:spec:peak_terminal_stretch.
   * - DR5-3
     - At mos_ff and 85 C, a write at a 1.4 V span followed by a regrowth to 3.9 V ends on V_L,
       because mp_h cannot lift h and its 0.6 pF against the hot string. The string passes
       115 nA at a 3.3 V span at 85 C.
     - medium
     - None yet. The crossing of the specification (fast and hot at low supply, VIN 3.0 V)
       regrows correctly to 3.0, 3.3 and 3.5 V. A stronger mp_h (0.3/10) cured the case but
       stopped the domino trip at a 6 V span, and a sixth diode did the same.
     - Row manystage:crossings.
   * - DR5-4
     - At mos_ss and 0 C the string trips only above a span of 5.8 to 6.0 V, and the domino
       span at VIN 3.0 V is 6.0 V.
     - medium
     - None. The domino is the secondary path, because select bypasses stage 1 through 01
       and 11 (DR2-2). The slow-and-cold crossing at VIN 3.0 and 3.3 V trips.
     - Row manystage:crossings.
   * - DR5-5
     - short_diodes (h tied to V_L) passes a domino row that reads only the follow time.
     - high
     - The domino bench's start row reads each output on its written rail before the fall,
       and the fault's second entry aims at it.
     - spdt sign-off, fault short_diodes_domino (fails domino_start). pump2's entry is
       pump2:faults:short_diodes.
   * - DR5-6
     - Set and reset together have no priority in the 3.3 V latch, and it wakes with q low.
     - low
     - select never asserts both. q low at power-up is the state every SPDT needs in code 11.
     - Row pump2:case:power_on_reset.

The architecture's text still describes the first plan in these places: the spdt row of the
Cells table (Cp and Cq driven by set and reset pulses, a string from both latch nodes), the
paragraph on the diode string (weak long pull-ups on both sides), the select paragraph of the
Circuit section (repeating the commanded pulse as a refresh) and the fixes of DR-2 and DR-6.
The SPDT datasheet describes the cell as built.

Findings of the review of clkgen
--------------------------------

clkgen gates a four-phase generator of 20 MOS, so that pump2's two generators stay within 40
(the architecture's budget). The chain that makes ph1 and ph4 is gated by en at its input NAND,
and ph2 and ph3 take their pull-up from en, so all four rest low while en is low. A static
generator needs 26 MOS, because ph2 and ph3 must then be gated by an inverted en. One fresh
reviewer read the proposal as first written (ph2 and ph3 PMOS in the vdd NWell, a short NAND
pull-down, ph1 held by a 0.5 um NMOS) and checked it by simulation on the schematic with a real
doubler_stage, over the three corners, 3.0 to 3.6 V and 0 to 85 C (exploratory decks outside the
repository). The cell as built takes the fixes below. The figures in the last column are the
project's rows in signoff/clkgen.toml, which `signoff run` judges after extraction.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR6-1
     - The gap from a fall of ph4 to the rise of ph2 was 0.17 to 0.34 ns against 0.3 ns,
       because both edges came from the slow rise of n0.
     - high
     - ph4's NMOS as wide as its PMOS, so ph4 falls early in that rise, and each of the four
       gaps is a row of its own at 0.3 ns.
     - rows phases_gap_13, _31, _24 and _42; faults no_overlap_delay (fails phases_gap_24) and
       short_nand (fails phases_gap_31).
   * - DR6-2
     - A 0.3 ns rise of en lifted ph1 to 0.36 to 0.41 V through the gate of ph2's PMOS, which
       the runts measure counts as a runt.
     - high
     - ph1's NMOS from 0.5 to 1 um.
     - row gate_runts, with en from the real enable path (DR6-4).
   * - DR6-3
     - With en low, ph2 and ph3 settled at 0.8 to 1.1 V, pulled up by their drain junctions in
       the vdd NWell, and each bypassed stage drew 9 to 38 uA through its driver inputs.
     - high
     - The PMOS fed from en sit in an NWell on en, so every leak of their drains pulls
       towards 0 V.
     - rows rest_level and rest_current (operating points with en low, clk low and high).
       0 and 85 C: row manystage:crossings.
   * - DR6-4
     - The en contract (en changes after a fall of clk and before ph2 would rise) was
       checked only with an ideal en, without the flip-flop, the clock inverter, the wire or
       clock skew.
     - medium
     - The gate bench drives en as select will: a dffr clocked by an inverted clk whose
       branch arrives 0.3 ns early or late, two inverters and 100 fF. n0's pull-up was
       weakened (0.3/1.5 um) to give en about 2 ns.
     - rows gate_late_margin and gate_early_margin at skew -0.3 and 0.3 ns; the rule for
       select is row pump2:case:clkgen_enable.
   * - DR6-5
     - An en fall 0.1 to 0.35 ns past the window cut ph2 and left it near 1 V for more than
       2 us.
     - medium
     - DR6-3 brings the level down to 0.2 to 0.3 V; the margin of DR6-4 keeps en inside.
     - row gate_late_margin.
   * - DR6-6
     - en acts as a clock line: a 1 ns spike on en drives ph2, ph3 and their bottom plates
       high, and an asynchronous reset of the enable flop moves en at a random time.
     - medium
     - select drives each en straight from a flip-flop through two inverters and resets that
       flop only while en is low.
     - row pump2:case:clkgen_enable (select is not built).
   * - DR6-7
     - The planned fault could not turn a failing row into a failing row, and no fault touched
       the turn-off gaps.
     - medium
     - DR6-1, and a second fault that gives the input NAND the library nand2's sizes.
     - faults no_overlap_delay and short_nand in signoff/clkgen.toml.
   * - DR6-8
     - The 0.5 ns sign-off step moved the gaps by 0.03 to 0.12 ns and read the ph1 and ph2
       underlap as about 0.
     - medium
     - The phases and gate benches run with a 0.05 ns step. Against 0.5 ns on the schematic
       it moved the gaps by up to 0.05 ns, the underlap by 0.04 ns and the edge by 0.1 ns.
     - benches/phases.sp and benches/gate.sp; the simulation budget page.
   * - DR6-9
     - Duty, underlap and edges meet their rows and the stage's needs from 3.0 to 3.6 V and 0
       to 85 C.
     - low
     - None needed.
     - rows phases_duty1, phases_duty2, phases_underlap, phases_edge.
   * - DR6-10
     - The benches took only 3.3 V and 27 C, with separate ideal supplies for the generator
       and the stage.
     - low
     - The generator, the stage and the enable path share one supply. 3.0 and 3.6 V and 0 and
       85 C stay with the crossings outside CI.
     - row manystage:crossings.
   * - DR6-11
     - en supplies ph2 and ph3, so it dips to 2.7 to 3.1 V as they rise when a flop drives it
       directly.
     - low
     - The two inverters of DR6-4 drive en.
     - gate bench.
   * - DR6-12
     - No cheaper or safer arrangement fits in 20 MOS; retiming en inside clkgen needs a latch
       of 8 MOS or more.
     - low
     - The 26-MOS static generator stays the fallback.
     - none.

One case was found after the review, in the sign-off runs themselves. The rest bench read
operating points in which ph2, ph3 and the en NWell float, so each result depended on how
ngspice converged, and two runs of the same commit gave 0.399 uA and 0.0002 uA for rest_current
at mos_ss. The bench is now a 2.1 us transient that starts with every supply at 0 V. The
supplies ramp with en and clk low, clk then runs for six periods with en high for four of them,
and en falls 1 ns after a fall of clk. The phases and the added current are averaged over three
0.2 us windows: after the ramp, with clk held low and with clk held high. The ramp window keeps
the case of DR6-3: with the PMOS of ph2 and ph3 in the vdd NWell the bench gives 1.07 to 1.20 V
and 38.5 to 40.5 uA, while the held windows alone give at most 0.21 V. Two runs of `signoff run
signoff/clkgen.toml` on 2026-12-22 both ended SIGNOFF PASS, with the nets named differently in the
two extractions, and gave the same rest_v to six digits (0.241, 0.277 and 0.204 V at mos_tt,
mos_ss and mos_ff) and rest_ua within 0.25 pA (about 0.00035 uA).

The architecture's text differs from clkgen as built in three places: the PMOS of ph2 and ph3 sit
in an NWell on en, not on VDD (Cells); the phases and gate benches run with a 0.05 ns step, not
the 0.5 ns of every other bench (CI and budgets); and select must change each en only within the
window after a fall of clk that the clkgen datasheet gives.

Findings of the review of the select rules
------------------------------------------

The architecture's review of the select rules (DR7-1 to DR7-5) was read with the SPDT and
clkgen as built. Each finding's select part is judged by select's own benches, and its pump2
part stays a row of signoff/pending until pump2 is built (step 5).

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR7-1
     - Enabling stage 1 under a pumping stage 2 collapses B_2's SPDT, which regrows on V_L with
       no change of its command to write it back.
     - high
     - Stage 1 is enabled only while stage 2's rail is down: 10 to 00 and 10 to 01 bypass
       stage 2 first, and 01 to 10 passes through 11.
     - select's sequence bench (rule "en1 rises while stage 2 is not bypassed" and the passage
       through 11, each judged on every change); pump2's overstress sweep stays in
       pump2:case:bypass_order.
   * - DR7-2
     - A register or latch forced with .ic at t = 0 leaks into the wells and wakes in its
       preferred state, so a missing power-on reset passes.
     - high
     - select's power_on bench holds every register on its keeper node with a switched source
       through the ramp, lets go at 460 ns while the reset holds, and prints each node 5 ns later.
     - power_on_forced and power_on_violations, at each of the four codes; the SPDT latches in
       pump2:case:power_on_reset.
   * - DR7-3
     - At 00 to 01, VOUT's charge lifts O1 under the set SPDTs of C_1 and B_2. The spdt's
       vh_step bench steps V_H from 6.6 to 7.9 V in 5 ns over V_L = 3.3 V under a set latch,
       and the latch flips at every corner, schematic and extracted: h, held by cp and moved
       only through mp_h, stays behind, mp_x lifts x past the trip, and out reaches V_L within
       41 ns. In exploratory runs on the extracted netlist, a 1.3 V rise stands only if it
       takes at least 600 ns at mos_ff, and a 5 ns rise only up to 0.8 V.
     - high
     - select takes 00 to 01 through 11: both stages are bypassed together, so C_1 is being
       reset when O1 rises, and stage 1 is enabled again in the order of DR5-1.
     - spdt row vh_step_error, a listed miss in signoff/pending; select's sequence bench (rule
       "C_2 reset under a set C_1"); pump2's select bench settling 01 after 00 at 0 uA.
   * - DR7-4
     - With C_n reset onto a raised B_n, the switch conducts as a diode and OUT_n stops 0.5 to
       0.6 V above IN_n at no load, and sinks under IN_n within 300 ns at 200 uA.
     - medium
     - B_n is lowered one period after C_n's reset. The 3.9 to 4.3 V that the switch and C_n's
       SPDT then see for a few ns is pump2's stretch row.
     - sequence_lower_wait_min and sequence_lower_wait_max; pump2:spec:peak_terminal_stretch.
   * - DR7-5
     - With 00 to 10 routed through 01 and 11, the domino never ran.
     - medium
     - 00 to 10 runs directly: stage 1 stops, C_1 is reset, and as B_1 falls select resets
       B_2 and C_2 with en2 still high, then writes B_2 back one period later and C_2 two
       periods after that.
     - sequence_domino_wait and the domino rules of the sequence bench; pump2's overstress
       sweep in pump2:case:bypass_order.

The select rows named below come from `signoff run signoff/select.toml` on 2026-12-22, which
ended SIGNOFF PASS on the "c" extraction with its planted fault caught. The earlier findings
that name select are judged by the same benches. DR2-2 (the bypass order
and B_1 driven by select) by the sequence bench's bypass rules and sequence_lower_wait_min and
sequence_lower_wait_max. DR2-4 (the power-on reset) by power_on_violations, power_on_forced,
power_on_release and power_on_time. DR5-1 (C_n held reset through the collapse and set once the
clock has run) by sequence_set_wait and the rule that a clock starts only with its rail raised
and C_n reset. DR5-2 by the order of the writes (select datasheet, Rules), with the terminal peak
of the power-up writes left to pump2:case:power_on_reset. DR6-4 and DR6-6 by the sequence bench's
real clkgens (sequence_runts) and by a test that no latch of select reaches por.

Findings of the review of select
--------------------------------

One fresh reviewer read the requirements, the architecture's rules, the datasheets of the spdt
and clkgen and the proposal (213 MOS), and worked every change, power-up in each code, a dip of
VDD and changes of D during a sequence through select alone at three corners and through a small
pump2 of the real cells at mos_tt (two stages, three SPDTs, two clkgens, 60/0.5 um switches, an
ideal 50 pF on VOUT and no capacitor on O1; exploratory decks outside the repository). select
alone kept every rule; the faults showed once the pump was attached. The design took the fixes
below before the layout. The version the reviewer read had C_n set 1.5 periods after en and no
wait register, which the settling runs (select datasheet, Waits) had already changed.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 11 to 00 run directly: stage 2 started one period after C_1's set while O1 was still
       rising, O1 then rippled 1.3 V peak to peak, and C_1's and B_2's latches flipped with
       their node h 1 V under O1's peaks. VOUT stuck at 4.94 V. Power-up into 00 takes the same
       path.
     - high
     - Open. Stage 2's rail rises one period after C_1's set and its clock one period later
       (C_1 itself waits two and a half periods of clock). On pump2's schematic O1 ripples
       1.2 V peak to peak at the clock edges, and a power-up into 00 keeps C_1 and B_2 on V_H
       at mos_tt and mos_ss once mp_h is 0.3 / 4 um (P2-1), but not at mos_ff (P2R-1).
     - make pump2; pump2:case:stage2_start and pump2:case:power_up in signoff/pending.
   * - R2
     - The domino reset B_2 and C_2 as B_1 fell, one period after C_1's reset, while O1 was still
       4.5 V and VOUT 9.0 V: switch 2 saw 7.49 V gate to source and C_2's span 7.49 V.
     - high
     - In part: B_1 falls two periods after C_1's reset, as every rail now does, so O1 and
       VOUT have a period more to fall first. The domino's transient stays pump2's stretch row.
     - pump2:case:bypass_order and pump2:spec:peak_terminal_stretch.
   * - R3
     - 00 to 11 and 00 to 01 bypassed both stages at once: switch 2 saw 5.36 V and C_2's node
       x 5.94 V as B_1 and B_2 fell.
     - high
     - Stage 2 is bypassed first: stage 1 is held while stage 2's rail is up and stage 2 is
       leaving. At 00 to 01, C_1 is reset once C_2 has been reset beneath it and set again two
       periods later (DR7-3), so stage 1 stays enabled.
     - sequence bench rules "en1 falls while stage 2 is not bypassed" and "C_2 reset under a set
       C_1 that is not written again"; tests/test_select_measure.py.
   * - R4
     - One period from C_n's reset to the fall of B_n left OUT_n 0.5 to 1 V above where it
       settles: switch 2 saw 4.22 V at 01 to 11.
     - medium
     - B_n falls two periods after C_n's reset, the longer of DR7-4's one or two.
     - sequence_lower_wait_min and sequence_lower_wait_max (2 periods measured).
   * - R5
     - A dip of VDD in code 00 asserted the power-on reset at 1.75 to 1.98 V, which dropped B_1
       half a period after the clocks stopped and set every SPDT with the pump charged, and then
       reset all three together at the release: switch 2 saw 5.52 V.
     - high
     - The power-on reset now bypasses both stages in order, stage 2 first, and sets the three
       SPDTs only once both clocks and B_1 are down. A register holds the reset on after the
       detector lets go until that refresh has been written, so a fast ramp, or a dip that
       outruns the bypass on its way down, still ends with the bypass and the refresh done at a
       working VDD.
     - power_on bench, a dip to 1 V at each of the four codes, with the order of the bypass
       judged during the reset (power_on_violations).
   * - R6
     - A change of D within a sequence can break an ordering rule for a period, the DR7-1 case
       among them, though every case ends in the commanded code.
     - medium
     - None in the logic: holding D in a target register until a sequence ends costs about two
       registers more. The datasheet asks that D be held for 14 periods after a change. In the
       cycle model of the design as built, 88 of 432 such changes break a rule for a period.
     - Known limits in the select datasheet.
   * - R7
     - 213 MOS against the budget of 100, which adds about 13 s per simulated us to every
       pump2 run.
     - medium
     - None: the fixes above raised the count to 333.
     - manystage:budget:select_mos in signoff/pending; tests/test_select.py (a listed miss).

The architecture's text differs from select as built in five places: select holds 333 MOS, not
at most 100 (CI and budgets); a fast rise of V_H is met by writing C_1 again at 00 to 01, not by
slowing the fall of VOUT (Circuit, DR7-3); stage 2 is bypassed before stage 1 at 00 to 11 and 00
to 01; the power-on reset bypasses both stages in order and holds on until its refresh is
written (Circuit); and select signs off on its "c" extraction in CI, with the "rc" run outside
CI (manystage:select_rc in signoff/pending).

Antenna rules
-------------

The specification asks for no error on the kit's full DRC deck. signoff runs that deck with the
antenna rules left out and says so in its output, so until this step a gate that collects too
much metal would have passed every check in CI.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AN-1
     - A gate on a long route, such as pump2's, breaks the kit's antenna ratio and nothing in CI
       runs the antenna rules.
     - medium
     - `make antenna` runs the kit's antenna deck through the kit's runner on every drawn cell
       in `make test`, and fails on a violation or on a cell it could not check. The twelve
       cells are clean.
     - fault long_gate_wire in signoff/logic.toml (fails the step with Ant.b_Metal2);
       tests/test_antenna.py, with three real runs of the kit's deck on inv.

Findings of pump2 on the schematic
----------------------------------

pump2 was first put together from the signed-off cells and run from power-up into code 00 at
200 uA, at the three corners, with 8 us runs of the steady bench's circuit (exploratory decks
outside the repository, 2026-12-22). These are the faults that the runs showed and the fixes
that pump2 takes.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P2-1
     - select sets C_2 at a stalled span, and stage 2 then pumps VOUT, C_2's V_H, up by about
       2.5 V at 2 to 12 V/us. Node h follows V_H only through mp_h (0.3 / 20 um), about 1 V/us,
       so it fell 0.9 V behind, mp_x lifted x and C_2 fell to V_L. Switch 2 then dumped VOUT
       into O1, which flipped C_1 as in DR7-3. VOUT ended at 5.82 V at mos_tt, 7.39 V at
       mos_ss and 5.77 V at mos_ff.
     - high
     - mp_h is 0.3 / 4 um, five times stronger. Attempts, each run from power-up into 00 with
       a 0.5 us VIN ramp: mp_h 0.3 / 10 um and a 20 x 20 um unit capacitor from vh to h each
       held at mos_tt and mos_ss, and C_2 still fell at mos_ff; 0.3 / 4 um held at mos_tt and
       mos_ss, and at mos_ff only C_1 and B_2 fell (P2R-1); 0.3 / 1 um breaks the domino (domino_follow 999.75 ns at mos_ss). With
       0.3 / 4 um the spdt's rows hold on the schematic and after extraction, domino_follow
       rises from 36.75 to 44.75 ns at mos_ss against 50 ns, and vh_step_error now misses at
       mos_ff alone.
     - make pump2 (vout, o1 and the other rows at three corners); CI's steady bench at mos_tt;
       the spdt sign-off.
   * - P2-2
     - clkgen's x2b and n0 overshoot both rails at the clock edges, a stopped clkgen leaves
       p_ph3_ab below ground, and at no load mp_bypass2 and C_2's SPDT exceed 3.63 V.
     - high
     - None yet.
     - pump2's overstress rows in signoff/pending.

The change of mp_h was read by one fresh reviewer, who had no part in it, together with a first
proposal to ramp VIN in 2 us in pump2's benches, under which pump2 had reached its rows at all
three corners. The reviewer checked cases by simulation on the schematic and, for the SPDT, on
its extracted netlist, over 0 to 85 C and VIN 3.0 to 3.6 V (exploratory decks outside the
repository). The 2 us ramp was dropped: pump2's benches keep the 0.5 us ramp they were written
with, and the rows that miss at mos_ff stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P2R-1
     - Power-up into 00 still fails at mos_ff. With the 0.5 us ramp C_1 leaves V_H after VIN
       has settled, at a 2.4 V span with h 0.7 V under O1, which ripples 1.2 V peak to peak at
       edges near 5000 V/us, and VOUT ends at 7.447 V. At mos_ff and 27 C ramps of 1, 1.75, 2
       and 3 us reach 9.23 V and 1.5 us fails, so 2 us was no margin. With a 2 us ramp at 85 C
       VOUT ends at 4.85 V (mos_ff), 4.45 V (mos_ff, VIN 3.0 V) and 6.68 V (mos_tt, VIN 3.0 V),
       with C_2's h 0.93 to 0.96 V under VOUT as it rises at 7 V/us. An SPDT set at a 1.2 V span
       holds a 2.1 V rise of V_H only if it takes 0.5 us or more (1 us at mos_ff and 85 C).
     - high
     - Open. Not simulated yet: a capacitor from vh to h sized against the write kick at a
       1.0 V span, a capacitor on O1 (R1), or a wait of select until O1 has risen.
     - pump2:case:power_up, and the rows vout, efficiency and o1 at mos_ff, in
       signoff/pending.
   * - P2R-2
     - The stronger mp_h moves the span at which the string trips the latch up by 0.5 to
       0.6 V (6.33 V at mos_ss, 5.87 V at mos_tt, 5.37 V at mos_ff, 27 C). At VIN 3.0 V, whose
       domino span is 6.0 V, the latch no longer trips at mos_ss and 0 or 27 C (the string
       then draws about 7 uA), and the follow takes 52.75 to 58.75 ns at mos_tt against 50 ns.
       In pump2's own domino select resets C_2 at a span of at most 4.1 V, so the string does
       not act there.
     - medium
     - None yet. The figures are in the spdt datasheet, Known limits.
     - manystage:crossings in signoff/pending.
   * - P2R-3
     - A latch set before its span collapses regrew on V_H at a 1.0 V span in 3 of 54 runs
       (VIN 3.6 V, 0 and 27 C), where the old mp_h always regrew on V_L.
     - low
     - None in the cell. select holds C_n reset through every collapse (DR5-1), and latches
       held reset regrew on V_L in all 108 runs of the review.
     - sequence_set_wait and the sequence rules of select; the spdt datasheet, Known limits.

The architecture's text differs from pump2 as built in two places: the SPDT's mp_h is 0.3 / 4
um, not 0.3 / 20, and the string trips above a span of 5.4 to 6.3 V, not about 5.2 V (Cells);
and the ripple of I / (2 f Cout) is a bound, about four times the simulated 23 mV, because each stage delivers charge through
the whole of each half period (pump2 datasheet, Hand figures).
