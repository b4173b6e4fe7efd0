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
clone of the first cut.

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
       20 ns after a toggle, droop included). Sign-off run, 10 uA: v1_v
       3.11, 3.01 and 3.21 V and steps of 21.0, 11.0 and 32.3 mV at tt,
       slow_cold and fast_hot.
   * - R2
     - A clock-generator fault that toggles on one CLK edge only adds one
       droop step to the ripple and fails no row.
     - serious
     - The planted clock-generator fault is the toggle enabled by the
       inverted PUMP.
     - FAULT_CLKGEN_STATUS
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
     - regulation prints the least |Vgs| of each conducting switch against
       a threshold reference. Sign-off run, 10 uA: stage-1 NMOS |Vgs| 1.44,
       1.44 and 1.45 V against thresholds of 0.75, 0.86 and 0.62 V at tt,
       slow_cold and fast_hot, so 0.57 V of overdrive at slow_cold. The 1 V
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
       10.6 kOhm at tt and 6.69 V and 9.6 kOhm at fast_hot (model bench,
       this release). Rout is held at 33 kOhm at slow_cold by the row
       pump_rout. The level of the line at slow_cold lies under the 6.6 V
       aim, which a straight line fitted near regulation need not reach at
       no load; start-up settles in 4.00 us at slow_cold with 10 uA (CI
       run).
   * - R8
     - The CPU table left out fault reruns and drawn cells.
     - moderate
     - Measured and restated in section 4.
     - Section 4.
   * - R9
     - Minimum-size StrongARM devices give about 29 mV of offset sigma.
     - moderate
     - Preamplifier gain of 11 and a larger latch pair.
     - offset bench, 30 samples at each corner: sigma 2.29, 2.22 and
       2.21 mV at tt, slow_cold and fast_hot. The StrongARM alone gave
       8.6 mV sigma in a block run at tt.
   * - R10
     - Without speed-up capacitors the divider lags FB by many decisions.
     - moderate
     - Ctop 1 pF across the top string and Cbot 4.5 pF across the bottom.
     - The lumped pair left FB up to 7 % low after a start-up (W1). The
       divider is now compensated tap by tap and drawn. divider bench (a
       start-up staircase and hold, comparator load), row fb_error of the
       divider's own configuration at 0.5 %: 0.087, 0.092 and 0.071 % on
       the extracted divider at tt, slow_cold and fast_hot.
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
     - Covered by the vout, supply_current and gate_stress rows. Sign-off
       run: output 5.492 to 5.599 V over every corner, load and sample,
       no-load supply current 48.0 uA at tt.

2. Review of the first cut
==========================

The first cut was read at review as a designer would, and its whole-circuit
records were read too. The plan was reviewed a second time from the
specification alone (P1 to P4). Runs at the review added W1 to W3, runs
of the previous release W4 and W5, and runs of this one W6. The table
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

This release cut the cost as follows. Each change was checked against
the figures of the record it replaced (failure note 7.4).

.. list-table::
   :header-rows: 1

   * - Change
     - Check
   * - Device bypass in the regulation, start-up, restart and load-step
       decks, now that the phase flop's nodes are over the charge
       tolerance (W4): a fifth to a quarter less CPU.
     - Regulation without load at the three corners and with 10 uA at
       tt: no toggle without a request, means within 0.5 mV, ripple
       within 0.6 mV. Start-up at slow_cold with 10 uA: gate stress
       3.483 against 3.486 V, settling 3.800 us in both. Restart from
       3.0 V at slow_cold: gate stress 4.224 against 4.232 V. Load step
       at tt: within 0.3 mV.
   * - A mismatch sample without load runs 4 us (from 5). It gives only
       the mean output.
     - The 24 samples of the previous CI run: the mean from 1 to 3 us
       lies within 2 mV of the mean from 1 to 5 us, and every sample
       holds at least two toggles by 3.5 us. fast_hot, two samples at
       4 us: three toggles each, means within 1 mV of the 5 us records.

Tried and not taken: a step limit of 2 ns (a toggle without a request at
fast_hot, ripple 15 % high at tt) or 1 ns (means moved 1.9 mV), trtol 15
in the start-up deck (gate stress 4.51 against 3.49 V), the options
rshunt, vntol and abstol (no change beyond the spread of repeated runs),
and from the previous release a smaller charge tolerance, Gear
integration and newtrunc.

The CI run of this release took 37 minutes from start to end on eight
cores and 273 CPU minutes (user time of ``.ci/run``), against 47 minutes
and 339 CPU minutes for the previous release. A first run of the same
release, which failed two mismatch samples on the request check before
it moved to the capture edge (W6), took 39 minutes and 274 CPU minutes. The aim of 40 minutes is met; the aim of
200 CPU minutes is not. The table gives each bench's share, from the
start and end of each simulation, with eight runs at a time, so these
wall times (276 minutes in all) run a little above the CPU time.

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
     - 142 s (205 s, tt without load)
     - 128 min
   * - rail, startup
     - 8 us
     - 6
     - 661 s (850 s, slow_cold, 10 uA)
     - 66 min
   * - rail, restart
     - 6 us
     - 6
     - 436 s (581 s, slow_cold from 3.0 V)
     - 44 min
   * - rail, loadstep
     - 5 us
     - 3
     - 282 s (309 s)
     - 14 min
   * - rail, doubler
     - 1.2 us, stage 2 with clkgen and booster
     - 3
     - 278 s (294 s)
     - 14 min
   * - rail, offset
     - search, then 0.75 us, extracted comparator
     - 90
     - 3 s (4 s)
     - 4.7 min
   * - comparator, offset
     - search, then 0.75 us, extracted comparator
     - 90
     - 3 s (6 s)
     - 5.0 min
   * - divider, divider
     - 4.5 us, extracted divider
     - 3
     - 9 s (10 s)
     - 0.5 min

On the same clone, ``make regulation`` (tt, nominal devices, both loads)
exited 0 after 3.3 minutes.

The options of the simulator are used up: the step limit, the truncation
tolerance and device bypass are each where a looser value changes a
figure. The remaining 73 CPU minutes lie in the cost of a microsecond of
whole-circuit record, a third of it in the clock generator's 268 devices
and most of the rest in the booster's and doublers' 5 V devices. The
next cut is a clock generator and booster with fewer devices (the four
stage-1 drivers hold 104, the four lifts 104), which changes the timing
that the crossings check and is not made in this release.
