====================================
tobdoublerail design review record
====================================

1. Findings
===========

The plan was reviewed before any circuit existed, by reading and hand
calculation against the specification, and corrected. The table below keeps
each finding with its fix and the test or run that covers it, with the
bench and corner of each figure. Figures are schematic figures unless they
are marked extracted. "Sign-off run" means the sign-off run of CI on a clean
clone of the first cut, and "CI run of da6af6f" that of this release, which
gives each finding's status at this release.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - R1
     - Both stages toggle together, so V1 refills only at toggles and rests
       at V1* = (2 C1 VDD + 2 C2 VOUT)/(C1 + 4 C2), about 3.2 V, and the
       packet is Cp (Voc - VOUT) with Cp = C1 C2/(C1 + 4 C2), not the 60 mV
       first budgeted.
     - moderate
     - Budgets restated with Cp and V1*. The design uses C1 = 16 pF,
       C2 = 4 pF (Cp = 2.0 pF) and a 3 pF reservoir on V1.
     - regulation prints v1_v and the output step per toggle (raw step
       20 ns after a toggle, droop included). CI run of da6af6f, 10 uA:
       v1_v 3.11, 3.01 and 3.21 V and steps of 17.0, 7.2 and 27.8 mV at
       tt, slow_cold and fast_hot (21.0, 11.0 and 32.3 mV in the first
       cut's sign-off run, before the wider stage-2 switches). The model
       bench reads Cp at 2.36, 2.15 and 2.61 pF at tt, slow_cold and
       fast_hot from the pump's charge per toggle.
   * - R2
     - A clock-generator fault that toggles on one CLK edge only adds one
       droop step to the ripple and fails no row.
     - serious
     - The planted clock-generator fault is the toggle enabled by the
       inverted PUMP.
     - Built as a patch of the toggle NAND's input. CI run of da6af6f:
       caught by function_tt, with no toggle in the window from the 5.3 V
       start and a mean output of 5.073 V (W9).
   * - R3
     - With PMOS gates on the opposite flying node, VOUT refills a falling
       flying capacitor through a switch that is still on.
     - serious
     - PMOS transfer gates from a level-up stage on their own gate phases,
       in the order: active PMOS opens, its plate falls, the other plate
       rises, the other PMOS closes. NMOS stay cross-coupled.
     - doubler bench (clkgen, booster and stage 2, toggling every
       decision), held at 5 % by a row of the project's own. The bench
       now meters each switch pair apart from the level-up supply (D4):
       2.16 % through the PMOS pair and 1.29 % through the NMOS pair at
       slow_cold, 0.59 and 0.25 % at fast_hot, 10 uA, block runs.
   * - R4
     - Cross-coupled stage-1 switches get only V1* - VDD of gate drive,
       about 1.35 V at slow_cold.
     - serious
     - Level-up low rail is a port (VLO = VSS in stage 1, V1 in stage 2).
       NMOS gates are coupled from the opposite flying node and restored to
       VNH by cross-coupled restorers, so the off gate sits exactly at VNH
       and the on gate at VNH plus 93 % of the swing.
     - regulation prints the least \|Vgs\| of each conducting switch against
       a threshold reference. CI run of da6af6f, 10 uA: stage-1 NMOS \|Vgs\|
       1.40, 1.39 and 1.41 V against thresholds of 0.75, 0.86 and 0.62 V at
       tt, slow_cold and fast_hot, so 0.53 V of overdrive at slow_cold. The 1 V
       aim is not met. The coupled swing is V1 - VDD, not VDD, because the
       opposite node has already shared its charge with V1, and VNH1 can
       sit only about 0.25 V over VDD before the off switch conducts.
   * - R5
     - At start-up and at an enable restart, flying nodes run ahead of the
       switch wells and forward-bias their junctions.
     - serious (on silicon)
     - Transfer PMOS wells switched to the higher of flying node and output;
       NMOS in isolated p-wells on VIN.
     - startup and restart print junction_fwd_max_v, held at 0.4 V by rows
       of the project's own. The first cut read 1.40 to 1.65 V at start-up
       and 1.32 to 1.45 V at the restart, always at a stage-1 NMOS drain,
       because a flying node falls one step before the opposite plate
       bootstraps its NMOS gate. Selected p-wells followed (section 2,
       R5 and D3). Not met, listed in the open items.
   * - R6
     - A regulation record started with V1 at 2 VDD makes the first packets
       about 30 % larger and inflates the ripple.
     - serious
     - The regulation record starts at V1*, runs 4 us and is measured after
       the first microsecond.
     - regulation starts 200 mV low (P3) with V1 and every latch at its
       resting level, and is measured after the first microsecond, so the
       first packets never reach the figures. The comparison of the two
       starting values of V1 has not been run.
   * - R7
     - An open-loop target of 6.0 V at slow_cold allows start-up of 12.5 to
       16.6 us.
     - moderate
     - Rout at slow_cold 33 kOhm or less and no-load open-loop voltage 6.6 V
       or more.
     - The model's pump bench (clkgen, booster and both stages toggling at
       every decision, the output held at 5.3 and 5.7 V) gives a line of
       5.93 V open-loop level and 11.6 kOhm at slow_cold, 6.32 V and
       10.6 kOhm at tt (model bench, CI run of da6af6f) and 6.69 V and
       9.6 kOhm at fast_hot (blocks bench of make model-records,
       2026-12-21). Rout is held at 33 kOhm at slow_cold by the row
       pump_rout. The line's level at slow_cold, 5.93 V, lies under the
       6.6 V aim; it is read at 5.3 and 5.7 V, not at no load, and the
       no-load level has not been run. Start-up at slow_cold with 10 uA
       settles in 4.00 us (CI run of da6af6f).
   * - R8
     - The CPU table left out fault reruns and drawn cells.
     - moderate
     - Measured and restated in section 4.
     - Section 4.
   * - R9
     - Minimum-size StrongARM devices give about 29 mV of offset sigma.
     - moderate
     - Preamplifier gain of 11 and a larger latch pair.
     - offset bench, 30 samples at each corner, extracted comparator, CI
       run of da6af6f: sigma 2.34, 2.28 and 2.31 mV at tt, slow_cold and
       fast_hot. The StrongARM alone gave
       8.6 mV sigma in a block run at tt.
   * - R10
     - Without speed-up capacitors the divider lags FB by many decisions.
     - moderate
     - Ctop 1 pF across the top string and Cbot 4.5 pF across the bottom.
     - The lumped pair left FB up to 7 % low after a start-up (W1). The
       divider is now compensated tap by tap and drawn. divider bench (a
       start-up staircase and hold, comparator load), row fb_error of the
       divider's own configuration at 0.5 %: 0.087, 0.092 and 0.071 % on
       the extracted divider at tt, slow_cold and fast_hot (CI run of
       da6af6f).
   * - R11
     - A third stage would exceed the gate and drain limits in its booster
       and level-up input.
     - moderate
     - No fix now. The third stage is later work.
     - None until that stage is built.
   * - R12
     - Minor slips: divider unit width, error sum, level-divider current,
       booster delay in the timing table, on-PMOS stress at turn-on.
     - minor
     - 0.69 um divider units, level dividers counted, booster delay 3.5 to
       3.9 ns.
     - Covered by the vout, supply_current and gate_stress rows. CI run of
       da6af6f: output 5.489 to 5.532 V over every corner, load and sample,
       no-load supply current 51.4 uA at tt, gate stress at most 3.60 V.

2. Review of the first cut
==========================

The first cut was read at review as a designer would, and its whole-circuit
records were read too. The plan was reviewed a second time from the
specification alone (P1 to P4). Runs at the review added W1 to W3, runs
of the previous releases W4 to W6, and runs of this one W7 to W10. The table
keeps each finding with the run that covers it. Block runs are named by
bench and corner; "CI run" is the sign-off run of this release on a
clean clone (section 4).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - W1
     - The output overshot to 5.94 to 6.03 V at every start-up while FB sat
       at VREF, and stayed above 5.665 V past 10 us without load at
       fast_hot. FB read up to 7 % below 2/11 of VOUT.
     - serious
     - The kit's res_high_po puts half of each unit's poly capacitance to
       substrate at either end, so every tap lags. Each tap now gets a MIM
       to TOP that balances its charge at its resistive voltage, FB has
       eleven equal plates (two to TOP, nine to VSS), and the units are
       311 kOhm (1.6 uA at 5.5 V). The divider is drawn and extracted.
     - divider bench, row fb_error (0.5 %) of the divider's configuration:
       0.087, 0.092 and 0.071 % extracted at tt, slow_cold and fast_hot.
       Rows startup_peak (5.665 V) and startup_final (5.335 to 5.665 V) at
       0 and 10 uA, every corner, CI run: peaks 5.508 to 5.529 V, final
       means 5.499 to 5.515 V.
   * - W2
     - The regulation deck started in a resting state that the loop never
       reaches by itself: records that reached regulation from a start-up
       read about twice the ripple and 20 to 30 mV more mean.
     - moderate
     - The regulation record now starts 200 mV low at both loads (P3), so
       the loop pumps up by itself before the window opens at 1 us. The
       start-up record prints its last-2-us mean and ripple beside it.
     - CI run, nominal devices, regulation against the last 2 us of
       startup: 5.505 and 5.506 V, 23.9 and 24.0 mV (tt, 10 uA); 5.508 and
       5.508 V, 22.0 and 21.8 mV (tt, no load); 5.504 and 5.502 V, 13.2 and
       12.7 mV (slow_cold, no load); 5.511 and 5.511 V, 32.2 and 33.5 mV
       (fast_hot, 10 uA). Means agree within 2 mV and ripple within 4 %.
       The previous release read 55.6 against 43.0 mV at fast_hot, a record
       with two packets back to back.
   * - D1
     - The stage-1 level-up latch was flipped only by two capacitive kicks
       and failed to flip once V1 passed about 1.9 VDD, which stuck the
       no-load start-up at slow_cold at 5.25 V.
     - serious
     - Each latch node has cascoded pull-downs from the gate phase and its
       complement, one to VLO (a DC-defined state in stage 1) and one to
       VSS behind a PMOS clamp. The clamp gates sit on a replica level one
       PMOS drop below VLO, so in stage 2 the clamped pull-down reaches V1
       and no lower and holds that latch at DC as well. A PMOS on the gate
       phase in series keeps it from draining the upward kick. The kicks
       stay for speed. VNH2 now draws 0.5 uA, not 2.6 uA.
     - stage1 bench, V1 held at 1.7, 3.0, 3.4 and 3.8 V: no missed flip at
       slow_cold, where the PMOS opens 0.26 ns ahead of its plate (and none
       at ff, 1.7 V, 85 C in a run before the replica clamps). levelup bench (stage 2, static gate phases,
       both latches started wrong): flips in 3.6 to 4.3 ns at the
       regulation span at all three corners and in 9 to 20 ns at a span
       of 1.5 V. Below about 1.1 V of VOUT - V1 no latch device reaches
       its threshold and no flip completes; there the transfer PMOS, whose
       gate never falls below V1, cannot conduct back from VOUT either.
       Static current of the replica 0.04 to 0.53 uA from V1.
   * - P1
     - A start-up that balances below regulation passed the settling row,
       whose band followed the record's own final value.
     - serious
     - The settling measurement fails unless the final mean lies within
       5.335 to 5.665 V, in the start-up and restart decks. Final value and
       peak are figures of their own.
     - Measurement tests on a record that balances at 4.5 V. Row
       startup_final.
   * - R5, D3
     - Switch junctions forward-biased at start-up and restart (1.40 to
       1.65 V at a stage-1 NMOS drain in the first cut), and stage-2 latch
       nodes kicked past their rails at every toggle, unprobed.
     - serious (on silicon)
     - NMOS p-wells selected to the lower of VIN and the flying node, with a
       small MIM from each well to its node; latch nodes of both stages
       probed against both rails; stage-2 coupling split per side (5 and
       3 um plates), so the complement node is not overdriven.
     - doubler bench: latch nodes within 0.14 V of their rails at slow_cold
       and fast_hot, junctions 0.19 and 0.26 V. stage1 bench: 0.36 V at
       slow_cold, 0.46 V at fast_hot at the 1.7 V start-up level. Whole
       start-up: the stage-1 drain fell from 1.40 to 1.65 V to 0.27 to
       0.41 V, but the stage-2 latch nodes reach 1.15 to 1.25 V while
       VOUT - V1 is still small. Rows junction_forward and
       junction_forward_restart stay missed and listed.
   * - D4
     - The reverse-charge figure metered the whole stage output, which also
       feeds the level-up latches and gate drivers.
     - moderate
     - The stage takes its gate-phase and level-up supplies on ports of
       their own (VPHASE, VDRIVE), so the bench meters each switch pair
       alone and prints the drive charge as driver_pc.
     - doubler bench, row reverse_charge (5 %), CI run: 3.80 % at
       slow_cold, 1.71 % at tt and 0.98 % at fast_hot, 10 uA, with the
       wider stage-2 switches and booster plate drivers (P2); driver_pc
       0.32, 0.27 and 0.22 pC.
   * - P2
     - A doubler's level-up delays only the gate phase, so a plate could
       fall before its PMOS opened.
     - serious
     - Measured. Stage 1: level-up at most 3.48 ns (V1 at 1.7 V); the
       PMOS opens 0.26 ns ahead of its plate fall at
       slow_cold (0.41 ns before the replica clamps of D1). Stage 2 at
       slow_cold: level-up 0.51 ns, lead 1.45 ns. The transfer ended
       26.5 ns after the CLK edge, 1.5 ns past the next strobe. A 48 um
       stage-2 switch and 48 um booster plate drivers (24 and 40 um
       before) brought the end to 23.8 ns at slow_cold in a block run.
       They cost 8 % of the packet at slow_cold with 10 uA (8.18 to
       7.52 mV) and raise the reverse charge there to 3.66 %.
     - stage1 and doubler benches at slow_cold. With 48 um plate drivers
       the transfer ended 24.9 ns after its edge at slow_cold and 1.8 and
       2.3 ns after the strobe at the two slow crossings. 96 um plate
       drivers with separate rising and falling holds in the booster's
       lifts (failure note 4.7) end it at 22.6, 20.7 and 20.7 ns at
       slow_cold, tt and fast_hot (CI run of the doubler bench) and at
       most 24.5 ns at the crossings (section 3). They raise the supply
       current at 10 uA (slow_cold 189.6 against 169.7 uA, CI runs).
   * - P3
     - A no-load regulation record started at 5.5 V passed with a dead pump,
       and its supply current could miss whole packets.
     - serious
     - Records start at 5.3 V, the no-load record runs 5 us, a window with
       fewer than two toggles (one whole rest interval) fails, and the
       supply current is averaged over whole toggle intervals.
     - regulation bench, CI run: 2 to 26 toggles in the window over every
       corner, load and sample, the fewest at fast_hot, where packets are
       largest: 2 in four of its mismatch samples without load (3 us
       window) and 3 or 4 in the 1 us window of a sample at 10 uA.
   * - P4
     - The n-well selector gated by VOUT was expected to stay off while a
       flying node runs above VOUT, forward-biasing the transfer PMOS drain.
     - serious
     - Gating each selector from the opposite flying node was built and
       gave 32 % reverse charge at slow_cold, because both nodes are low in
       the dead time and both selectors conduct. The selectors stay on VOUT.
     - doubler bench: no node above its well in regulation (junctions 0.19
       and 0.26 V at slow_cold and fast_hot), so the case does not arise in
       steady state. At start-up the PMOS drains reach 0.45 to 0.68 V,
       under the listed junction rows.
   * - D2
     - The restart deck left the phase flop, enable synchroniser and NMOS
       gates to the operating point.
     - moderate
     - One rest-state include sets every state that the cells' headers
       require, consistent with EN at the start. The restart deck runs from
       a long pause (VOUT 3.0 V, V1 2.6 V) and a short one (5.4 V, 3.5 V).
     - restart bench at both pauses, every corner, CI run: final means
       5.501 to 5.512 V, gate stress at most 4.44 V (the first cut read
       5.15 V), junctions 0.51 to 0.89 V (listed under the junction rows).
   * - W3
     - The start-up load drew 10 uA from an unpowered rail; VNH2 drew
       2.6 uA from VOUT; size comments were stale.
     - minor
     - The load is a sink that gives way below a few hundred millivolts
       (no current at 0 V). VNH2 draws 0.5 uA. The booster's and doubler's
       size comments were refreshed with the sizes.
     - All whole-circuit decks share the stimulus include.

   * - W4
     - Toggles without a pump request: the phase flop could settle in its
       other state inside a time step that held a capture edge, unseen by
       any figure (failure notes 7.2, 7.3 and 3.3).
     - serious (for every record)
     - Each flop node carries 20 fF, so ngspice's charge-based step
       control sees a flip. The regulation record saves PUMP and fails on
       any toggle without a request at its capture edge (W6), over the
       whole record.
     - Measurement tests on a record with one unrequested toggle. Before
       the fix the nominal record at fast_hot without load failed the new
       check at 0.215 us; after it, the six nominal regulation records
       (schematic pump, trtol 15) toggled only on requests. CI run: every
       regulation record.
   * - W5
     - The clock generator's buffered clock net clk was the CLK port
       itself, because ngspice ignores case, so the buffer drove its own
       input against the clock source.
     - moderate
     - The buffered clock is clk_buf; no other cell has a net that differs
       from a port only in case (script over cells/, run once).
     - doubler and stage1 benches at slow_cold and the regulation records
       at slow_cold and fast_hot with 10 uA after the rename (section 2,
       P2, and the CI run).
   * - W6
     - With FB within a fraction of a millivolt of VREF, the comparator
       decided 10.8 ns after its CLK edge at slow_cold, after the capture
       edge, and the phase toggled on the previous decision still on PUMP.
       The request check, which read PUMP at the toggle, failed two
       mismatch samples (failure note 6.5).
     - moderate (one packet when the comparator cannot tell)
     - The check reads PUMP at the capture edge that took the toggle and
       prints such toggles as late_decisions. The capture stays where it
       is: a later one would push the stage-2 transfer past the next
       strobe at the slow crossings.
     - Samples 1 to 3 at slow_cold with 10 uA rerun (schematic pump,
       extracted comparator and divider): no toggle without a
       request, one late decision in samples 2 and 3. Measurement tests
       on a generated record with a late decision. CI run: every
       regulation record.
   * - W7
     - The README's main job stopped after a second on a fresh clone, with
       every row not measured, because it simulated the extracted
       comparator and divider before anything had drawn them. CI drew the
       layout first and never saw it.
     - moderate
     - Every target that simulates the rail with the drawn cells (regulation,
       bench, signoff, model-records, datasheet) draws them first; the
       crossings simulate schematics only. CI runs the main job first, on
       its clean clone, before anything else builds the layout.
     - A fresh clone of d93aae3 with an empty HOME: ``make regulation``
       exited 0 after 2.3 minutes (tt: 5.505 V, 23.9 mV and 140.7 uA at
       10 uA). CI run of da6af6f: the main job ran first and exited 0
       after 4.2 minutes, with the rail's sign-off beside it from the fifth
       second on, once the job had drawn the layout.
   * - W8
     - A model of one packet per decision, deciding on FB at the strobe,
       read the slow_cold ripple 17 % low and showed none of the
       back-to-back toggles of the transistor record (failure note 8.1).
     - serious (model_ripple at slow_cold)
     - The model's comparator decides on a first-order lag of FB - VREF
       with the preamplifier's settling from its block bench, and the pump
       delivers the dip and the packet with the pump bench's timing.
     - model bench, rows model_mean and model_ripple at tt and slow_cold.
       CI run of da6af6f: mean errors 0.035 and 0.058 %, ripple errors 3.9
       and 2.3 % at tt and slow_cold (transistors 23.9 and 18.1 mV, model
       24.8 and 18.5 mV), back-to-back toggles 0 and 3 on transistors, 0
       and 5 in the model.
   * - W9
     - A rail whose pump stops (the planted clock-generator fault from the
       5.3 V start) left the regulation record without toggles, and its
       post script stopped with an error, so function_tt read not measured
       and the fault counted as a crash, not a catch.
     - moderate (the fault check)
     - The record prints its output figures whatever the toggles, and a row
       of the project's own, regulation_toggles, holds every regulation
       record to two toggles in its window, so a pump that never ran still
       fails, now by value. The figures that need whole toggle intervals
       (supply current, packets, switch drive) are left out of such a
       record, and their rows read not measured.
     - A copy with the clock-generator fault, regulation at tt with 10 uA:
       before the change the post script stopped and the row read not
       measured; after it, no toggle, a mean of 5.073 V and function_tt
       missed by value. CI run of da6af6f: regulation_toggles met in all
       54 records (2 to 26 toggles), and the fault caught.
   * - W10
     - The planted stage-2 capacitor ten times too small leaves the pump's
       line at slow_cold at 5.01 V and 36.3 kOhm (blocks bench with the
       patch applied), under regulation, so the model's start-up never
       settles and that figure cannot catch it.
     - minor (the fault check)
     - The fault is caught on the pump's output resistance, held at
       33 kOhm at slow_cold by the row pump_rout (the budget of R7).
       The margin is 10 %.
     - CI run of da6af6f: caught at 36.3 kOhm against 33 at slow_cold,
       11.6 kOhm without the patch. A first form of the packet-shape
       measurement refused the weak pump's forward part and left the row
       without a value (failure note 6.7).

3. Crossings
============

Each block's shortest bench ran once at the crossings of the
specification's ranges, outside CI, with ``make crossings`` on 2026-12-21
after the booster change of this release (schematic, nominal devices, 30
mismatch samples for the offset). The corners were fast_hot_low (ff,
1.7 V, 85 C), slow_hot_low (ss, 1.7 V, 85 C), slow_passives_fast (ss,
1.7 V, -20 C, resistors low, MIM high) and fast_passives_slow (ff, 1.9 V,
85 C, resistors high, MIM low). Every row was met, the stage-2 transfer
end included (failure note 4.7). The table gives the range over the four
crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Limit
     - Range over the crossings
   * - Toggle capture after a CLK edge (ns)
     - clkgen
     - 7 to 10
     - 7.48 to 8.52
   * - Four-phase step spacing (ns)
     - clkgen
     - 1 to 2
     - 1.14 to 1.82
   * - Reverse charge through a stage-2 switch (%)
     - doubler
     - 5 or less
     - 1.20 to 3.26
   * - Stage-2 transfer end after its CLK edge (ns)
     - doubler
     - 25 or less
     - 19.1 to 24.5 (24.5 at slow_hot_low)
   * - Stage-1 level-up flips missed, V1 at 1.7 to 3.8 V
     - stage1
     - 0
     - 0
   * - Stage-1 PMOS opened ahead of its plate fall (ns)
     - stage1
     - 0 or more
     - 0.16 to 0.57
   * - FB error against 2/11 of TOP (%)
     - divider
     - 0.5 or less
     - 0.061 to 0.192
   * - Comparator offset sigma, 30 samples (mV)
     - offset
     - 4 or less
     - 2.19 to 2.27

4. Simulation cost
==================

The whole circuit holds about 510 MOSFETs: 268 in the clock generator,
104 in the booster's four lifts and about 60 in the two doublers. The
first microsecond of the regulation record at tt with 10 uA took 44 s of
CPU with device bypass (schematic pump with the extracted comparator and
divider, before the booster change, ngspice rusage, one thread, a quiet
machine):
3,037 accepted and 383 rejected time points, 18,866 Newton iterations,
30 s of it in device evaluation and 7.5 s in factoring. That is 1.57 ms
of device evaluation an iteration. The clock generator alone (clkgen
bench, tt, the same step control) takes 0.51 ms an iteration, a third
of the whole; the other two thirds go to the 240 devices of the booster,
the doublers and the comparator, mostly 5 V devices, whose evaluation
costs about twice as much each. The 0.5 ns step limit sets 2,000 of the
3,037 time points, and 10,000 of about 12,700 in a 5 us record without
load, in which the loop only decides at each CLK edge.

The previous release cut the cost with device bypass in the whole-rail
decks and a 4 us mismatch sample without load (failure note 7.4). This
release adds the model's block benches, its transistor reference record
and three planted faults to the rail's sign-off, and the main job ahead of
it. Two changes to the order of the run keep the cores busy. The run starts
each bench in the order of its first row, after the locked rows, so the
long restart and doubler records now lead the project's own rows. CI starts
the rail's sign-off as soon as the main job has drawn the layout, so the
job's two records run beside it instead of alone on eight cores.

The CI run of da6af6f (a clean clone with an empty HOME, 2026-12-21, eight
cores, no other load) took 31.5 minutes from start to end and 221 CPU
minutes (user time of ``.ci/run``). The main job ended after 4.2 minutes,
the rail's sign-off after 30.5 minutes (spec 28.0 minutes, faults 2.5),
and the comparator and divider configurations took 0.6 and 0.3 minutes
after it. A first CI run of this release, on fbcab48, failed the
stage-2 capacitor fault on a measurement guard (failure note 6.7), shared
the machine at its start and was held stopped for about ten minutes
during its sign-off, so its wall time (52 minutes) says nothing of the
design; its spec figures were those of the run above. The table gives each bench's share of the CI run,
from the start and end of each simulation's run folder, with eight runs at
a time.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Record
     - Runs
     - Time per run, mean (longest)
     - Time in all
   * - rail, regulation
     - 3 us at 10 uA (2 us for a mismatch sample), 5 us without load (4 us
       for a mismatch sample)
     - 54
     - 117 s (197 s, tt without load, sample 4)
     - 105 min
   * - rail, startup
     - 8 us
     - 6
     - 477 s (599 s, slow_cold, 10 uA)
     - 48 min
   * - rail, restart
     - 6 us
     - 6
     - 287 s (403 s, slow_cold from 3.0 V)
     - 29 min
   * - rail, loadstep
     - 5 us
     - 3
     - 198 s (210 s)
     - 10 min
   * - rail, doubler
     - 1.2 us, stage 2 with clkgen and booster
     - 3
     - 177 s (178 s)
     - 9 min
   * - rail, model
     - pump 1.3 us, preamplifier, offset, reference 5 us, model
     - 2
     - 213 s (223 s, slow_cold)
     - 7 min
   * - rail, offset
     - search, then 0.75 us, extracted comparator
     - 90
     - 3 s (4 s)
     - 3.9 min
   * - rail, blocks
     - pump 1.3 us, preamplifier, offset
     - 1
     - 63 s
     - 1.0 min
   * - rail, faults
     - regulation at tt with 10 uA (two), blocks at slow_cold
     - 3
     - 71, 140 and 71 s
     - 4.7 min
   * - main job, regulation
     - 3 us at 10 uA, 5 us without load, tt
     - 2
     - 215 s (240 s, without load)
     - 7.2 min
   * - comparator, offset
     - search, then 0.75 us, extracted comparator
     - 90
     - 3 s (4 s)
     - 4.1 min
   * - divider, divider
     - 4.5 us, extracted divider
     - 3
     - 8 s (8 s)
     - 0.4 min

The aim of 40 minutes is met, with 8.5 minutes to spare; the aim of 200
CPU minutes is not. The next cuts are those of the previous release: a
clock generator and booster with fewer devices, which changes the timing
that the crossings check.

The release after it adds the level-up rows (three short runs), a third
restart case from the decayed rail and the back-to-back row, which reads
the regulation records already run. Its first CI run, on d4a5adb, took 42.4
minutes and 277 CPU minutes and failed: the level-up rows named no reason
for a bench without VDD, and one regulation sample stopped on a decision
that raced its capture edge (failure note 6.8). In it the restart bench,
queued after the locked rows' benches, ended 36 minutes into the run. Two
changes followed. Each restart record now ends 2 us after its slowest
corner settles (3, 6 and 7 us in place of 6, 6 and 8 us), and CI starts the
comparator's and divider's sign-offs beside the rail's instead of after it.

The CI run of 5144c3e (a clean clone with an empty HOME, 2026-12-22, eight
cores, no other load) took 28.4 minutes and 206 CPU minutes, exit 0. The
main job ended after 4.7 minutes and the rail's sign-off after 28.4 minutes
(faults 1.9). The same runs took about 1.4 times longer each in the run of
d4a5adb (the model bench 295 against 196 s, a start-up 518 against 377 s a
run) on the same machine, so the margin to 40 minutes depends on the
machine's speed on the day. The table gives each bench's share of the run
of 5144c3e.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - Time per run, mean (longest)
     - Time in all
   * - rail, regulation
     - 54
     - 103 s (238 s, tt without load, sample 1)
     - 93 min
   * - rail, restart
     - 9
     - 275 s (457 s, slow_cold from the decayed rail)
     - 41 min
   * - rail, startup
     - 6
     - 377 s (484 s, slow_cold, 10 uA)
     - 38 min
   * - rail, doubler
     - 3
     - 182 s (190 s)
     - 9.1 min
   * - rail, loadstep
     - 3
     - 157 s (171 s)
     - 7.8 min
   * - rail, model
     - 2
     - 196 s (201 s, slow_cold)
     - 6.5 min
   * - rail, levelup
     - 3
     - 75 s (83 s, slow_cold)
     - 3.7 min
   * - rail, offset
     - 90
     - 2 s (2 s)
     - 2.8 min
   * - rail, blocks
     - 1
     - 55 s
     - 0.9 min
   * - comparator, offset
     - 90
     - 7 s (12 s), beside the rail
     - 10.3 min
   * - divider, divider
     - 3
     - 30 s (31 s), beside the rail
     - 1.5 min

In that run the aim of 40 minutes is met and the aim of 200 CPU minutes
is missed by 6; in the slower run neither was. The CI run of bfea759, whose
circuits and benches differ from 5144c3e only in the level-up bench's span
margin, took 35.3 minutes and 249 CPU minutes, exit 0, with the same
verdicts and figures; its runs were again slower each (a start-up 606
against 377 s).

5. Review of the drawn-core release
===================================

The release that met every binding row on transistors with the comparator
and divider drawn was read as a designer would, and five whole-rail records
were run at review (schematic pump, extracted comparator and divider). The
table keeps each finding with its status at this release, in which the
comparator's preamplifier changed, the level-up bench and the restart states
were rebuilt, and the stage-2 latch rails were tried but not changed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, status
   * - E1
     - The junction rows are missed because the stage-2 latch rails
       invert: V1 exceeds VOUT by up to 1.85 V until about 1.4 us after
       enable at tt with 10 uA, and the latch nodes between VLO = V1 and
       VDRIVE = VOUT sit about 1.2 V above VOUT and 0.85 V below V1.
     - serious
     - Rails that never invert: the latch, its drivers and their n-wells on
       the higher of VOUT and V1, or VOUT held near V1 until the pump lifts
       it.
     - Open, and the finding is incomplete. A start-up record at tt with
       10 uA over 3 us, every switch well saved (run of its own, schematic
       pump, extracted comparator and divider), reads the inverted rails
       (1.13 to 1.23 V to 1.4 us) but also 0.8 V at the latch nodes until
       the span passes the kick at 2.0 us, 0.57 to 0.71 V at the stage-2
       restorer, NMOS and transfer drains while VOUT lags V1, and 0.59 to
       0.64 V at stage-1 switches at enable. Six rail designs were run
       (NMOS bodies on VSS, latch n-wells selected in five ways); the best
       read 0.98 V, at its own selector. None was taken (failure note 4.1,
       attempts 5 to 10). Both rows stay missed and listed.
   * - E2
     - The restart deck's start states (V1 at 3.5 V with VOUT at 5.4 V,
       2.6 V with 3.0 V) are not states that the rail reaches: a pause
       record shows V1 falling with VOUT.
     - moderate
     - Start states from pause records of the rail, clock running and
       stopped, and a pause of a millisecond or more.
     - Closed for the start states. make pause (pause records with EN low
       after 2 us of regulation, clock running or stopped, and 2 ms decay
       records, at tt, slow_cold and fast_hot with 0 and 10 uA) writes them,
       each column naming its record and time; the transfer n-wells are
       preset, the on gate rests at VNH + 0.93 (VOUT - VIN), and a third
       case restarts from the fully decayed rail. V1 falls with VOUT (2.00 V
       at 3.0 V, no load, tt). Restart at tt with 10 uA (runs of their own):
       0.32 V after a short pause (met), 0.82 V after a long one and 1.23 V
       from the decayed rail, at the stage-2 latch nodes. The row stays
       missed and listed under E1.
   * - E3
     - At slow_cold the decision after a toggle sees only part of its
       packet, so some toggles come in back-to-back pairs, which double the
       ripple of that interval.
     - moderate
     - One decision per packet at the slow corners: preamplifier loads of
       two 16 kOhm units and a tail of two in parallel, which settle to
       63 % in 1.01 ns at slow_cold against 4.55 ns (failure note 2.4).
     - Met at nominal devices, held by the row regulation_back_to_back.
       Regulation at 10 uA, runs of their own (schematic pump, extracted
       comparator and divider): no pair in the nominal records and 8
       samples at tt, slow_cold and fast_hot but one, a packet lost to the
       deck's truncation tolerance in sample 8 at slow_cold (failure note
       7.5), and none at slow_hot_low and slow_passives_fast (the
       crossings configuration's regulation bench, run alone). Ripple at slow_cold 14.6 against
       17.9 mV. The model bench at slow_cold reads no pair in either
       record.
   * - E4
     - The levelup bench has no row and simulates 24 um transfer PMOS where
       the top cell has 48 um; no judged record starts a latch wrong.
     - moderate
     - Bench from the top cell's stage-2 parameters, a rail pair with VOUT
       below V1, rows on missed flips and static current.
     - Built. The bench takes the doubler's default sizes, which are now
       the top cell's stage-2 sizes, and adds the pairs VOUT 1.0 V under V1
       2.4 V and VOUT = V1 = 2.8 V. Rows levelup_flips (pairs with a span
       of 1.5 V or more, where the latch regenerates at DC) and
       levelup_static (every pair), every corner. levelup bench at tt,
       slow_cold and fast_hot (schematic): no missed flip at any corner.
       Static current 2.18, 0.78 and 46.6 uA, missed and listed: latch B
       midway at a span of 1.0 V at tt, and V1 feeding VOUT through
       forward-biased latch junctions on the inverted rails at fast_hot,
       the cause of E1.
   * - E5
     - The whole-rail decks decide near the trip point with trtol = 15 and
       device bypass.
     - checked, not confirmed
     - None needed.
     - Regulation at slow_cold with 10 uA at reltol = 1e-4, the default
       truncation tolerance and no bypass, run at review: 5.4986 V, 18.2 mV
       and one pair, against 5.5001 V, 17.9 mV and two pairs in CI.
   * - E6
     - The reverse_charge row says any doubler switch but meters stage 2;
       the failure notes cite sections by number alone; two groups of
       waveform tests share the names waveform-3.1 to 3.3.
     - minor
     - The row's text names the stage-2 switches (transfer PMOS and charge
       NMOS) and the doubler bench; the notes cite their own sections as
       failure notes; the crossing tests are waveform-3.5 to 3.7.
     - Done. make test passes with every test name used once.

6. Review of the third-stage plan
=================================

The plan for a third doubler stage (later work) was reviewed by reading and
hand calculation; nothing was simulated. No part of the third stage is built
in this release, so each finding waits for that stage's first work, with the
run named here.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - Id
     - Failing case
     - Severity
     - Run at the first work of the third stage
   * - T1
     - The cascade acts as Cp3 = 0.40 pF (Rout about 70 kOhm at slow_cold)
       and multiplies the charge drawn per toggle, so a 20 us start-up at
       slow_cold needs about 11 V open loop against 9.4 to 10.2 V after
       losses.
     - serious
     - Pump open loop at slow_cold with both boosters and the stage-3
       level-up, no load and 8 uA.
   * - T2
     - The reused level-up's clamp PMOS sees about 5.3 to 5.8 V across its
       gate at DC.
     - serious
     - Stage-3 doubler alone at slow_cold, both latch states.
   * - T3
     - Every gate that swings 0..V2 sees 5.4 to 6.0 V.
     - serious
     - Regulation at fast_hot with 5 uA, V2's peak and the largest gate and
       body bias in booster 2 and stage 3.
   * - T4
     - MIM plates would carry more than their rated voltage (the rating to
       be confirmed from the kit's documentation).
     - serious
     - MIM voltage maxima in the regulation and start-up records.
   * - T5
     - Booster 2 driven from booster 1 puts the stage-3 transfer end past
       the strobe at slow_cold.
     - moderate
     - Stage-3 doubler bench at slow_cold through both boosters.

