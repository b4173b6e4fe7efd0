====================================
tobdoublerail design review record
====================================

1. Findings
===========

The plan was reviewed before any circuit existed, by reading and hand
calculation against the specification, and corrected. The table below keeps
each finding with its fix and the test or run that covers it. Status gives
what has been run on the schematic so far, with the bench and corner. Figures
are schematic figures.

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
     - regulation prints v1_v and the output step per toggle. At tt, 10 uA:
       v1_v 3.11 V, packet 21 mV (raw step 20 ns after a toggle, droop
       included). slow_cold and fast_hot are printed by the sign-off run.
   * - R2
     - A clock-generator fault that toggles on one CLK edge only adds one
       droop step to the ripple and fails no row.
     - serious
     - The planted clock-generator fault is the toggle enabled by the
       inverted PUMP.
     - Not built yet, listed in the open items.
   * - R3
     - With PMOS gates on the opposite flying node, VOUT refills a falling
       flying capacitor through a switch that is still on.
     - serious
     - PMOS transfer gates from a level-up stage on their own gate phases,
       in the order: active PMOS opens, its plate falls, the other plate
       rises, the other PMOS closes. NMOS stay cross-coupled.
     - doubler bench (clkgen, booster and stage 2, toggling every decision).
       At tt: reverse charge 4.1 % through the PMOS pair and 0.8 % through
       the NMOS pair, dip ahead of a packet 7.7 mV. Held at 5 % by a row of
       the project's own at every corner.
   * - R4
     - Cross-coupled stage-1 switches get only V1* - VDD of gate drive,
       about 1.35 V at slow_cold.
     - serious
     - Level-up low rail is a port (VLO = VSS in stage 1, V1 in stage 2).
       NMOS gates are coupled from the opposite flying node and restored to
       VNH by cross-coupled restorers, so the off gate sits exactly at VNH
       and the on gate at VNH plus 93 % of the swing.
     - regulation prints the least |Vgs| of each conducting switch against a
       threshold reference. At tt, 10 uA: least overdrive 0.64 V, on the
       stage-1 NMOS (|Vgs| 1.39 V, threshold 0.75 V). The 1 V aim at
       slow_cold is not met yet, because VNH1 sits only about 0.25 V above
       VDD.
   * - R5
     - At start-up and at an enable restart, flying nodes run ahead of the
       switch wells and forward-bias their junctions.
     - serious (on silicon)
     - Transfer PMOS wells switched to the higher of flying node and output;
       NMOS in isolated p-wells on VIN.
     - startup and restart print junction_fwd_max_v, held at 0.4 V by rows
       of the project's own. At tt the restart reads 1.33 V at the stage-1
       NMOS drain, where a flying node falls below VIN before its NMOS gate
       is bootstrapped. Not met, listed in the open items.
   * - R6
     - A regulation record started with V1 at 2 VDD makes the first packets
       about 30 % larger and inflates the ripple.
     - serious
     - The regulation record starts at V1*, runs 4 us and is measured after
       the first microsecond.
     - regulation starts every node at its resting level. The comparison of
       the two starting values of V1 has not been run yet.
   * - R7
     - An open-loop target of 6.0 V at slow_cold allows start-up of 12.5 to
       16.6 us.
     - moderate
     - Rout at slow_cold 33 kOhm or less and no-load open-loop voltage 6.6 V
       or more.
     - Open-loop runs of the pump alone gave 6.34 V at tt with 10 uA before
       the clock generator was in place. startup at tt settles in the time
       given in the results table of the README. The slow_cold pump bench is
       not built yet.
   * - R8
     - The CPU table left out fault reruns and drawn cells.
     - moderate
     - Measured and restated in section 2.
     - Section 2.
   * - R9
     - Minimum-size StrongARM devices give about 29 mV of offset sigma.
     - moderate
     - Preamplifier gain of 11 and a larger latch pair.
     - offset bench, 30 samples at each corner: sigma 2.29 mV at tt. The
       StrongARM alone gave 8.6 mV sigma in a block run.
   * - R10
     - Without speed-up capacitors the divider lags FB by many decisions.
     - moderate
     - Ctop 1 pF across the top string and Cbot 4.5 pF across the bottom.
     - A divider step run at tt (100 mV at the top) gave 98 % of the ideal
       FB step at once, 90 % at 400 ns and a slow return to the DC value.
       The bench is not in the sign-off set yet.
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
     - Covered by the vout, supply_current and gate_stress rows, printed in
       the sign-off run.

2. Simulation cost
==================

CPU figures
-----------

The figures below are single-thread ngspice times on this machine, measured
on the schematic at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - Record
     - CPU per run
     - Runs in CI
   * - regulation
     - 4 us
     - CPU_REG
     - 6 nominal, 48 mismatch
   * - startup
     - 16 us
     - CPU_START
     - 6
   * - restart
     - 10 us
     - CPU_RESTART
     - 3
   * - loadstep
     - 5 us
     - CPU_LOAD
     - 3
   * - offset
     - 6.3 us, comparator alone
     - 11 s
     - 90
   * - doubler
     - 1.2 us, one stage
     - CPU_DOUBLER
     - 3
