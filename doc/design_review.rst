====================================
tobdoublerail design review record
====================================

1. Findings
===========

The plan was reviewed before any circuit existed, by reading and hand
calculation against the specification, and corrected. The table below keeps
each finding with its fix and the test or run that covers it. Status gives
what has been run on the schematic so far, with the bench and corner. Figures
are schematic figures. "Sign-off run" means the sign-off run of CI on a clean
clone of this release (SIGNOFF OPEN).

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
     - Not built yet, listed in the open items.
   * - R3
     - With PMOS gates on the opposite flying node, VOUT refills a falling
       flying capacitor through a switch that is still on.
     - serious
     - PMOS transfer gates from a level-up stage on their own gate phases,
       in the order: active PMOS opens, its plate falls, the other plate
       rises, the other PMOS closes. NMOS stay cross-coupled.
     - doubler bench (clkgen, booster and stage 2, toggling every
       decision), held at 5 % by a row of the project's own. Sign-off run:
       3.7, 9.4 and 1.6 % through the PMOS pair at tt, slow_cold and
       fast_hot, 0.6, 1.7 and 0.3 % through the NMOS pair, dips ahead of a
       packet of 7.7, 5.1 and 9.6 mV. Missed at slow_cold and listed in
       the open items.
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
       of the project's own. Sign-off run: 1.40 to 1.65 V at start-up and
       1.32 to 1.45 V at the restart, always at a stage-1 NMOS drain. A
       flying node falls by its plate swing one step before the opposite
       plate bootstraps its NMOS gate, so the drain junction carries the
       refill until then. Not met, listed in the open items.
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
     - An open-loop run of the pump alone gave 6.34 V at tt with 10 uA
       before the clock generator was in place. startup settles in 7.77 us
       at tt and 7.62 us at fast_hot with 10 uA. The slow_cold pump bench
       is not built yet.
   * - R8
     - The CPU table left out fault reruns and drawn cells.
     - moderate
     - Measured and restated in section 2.
     - Section 2.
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
     - Covered by the vout, supply_current and gate_stress rows. Sign-off
       run: output 5.492 to 5.599 V over every corner, load and sample,
       no-load supply current 48.0 uA at tt.

2. Simulation cost
==================

The whole circuit holds about 450 MOSFETs, 268 of them in the clock
generator. A 4 us regulation record at tt took 167 s of CPU in a run of its
own during design (about 42 s a microsecond of record). In the CI run of
this release on a clean clone (eight cores, eight runs at a time, one
ngspice thread each), the same record took 296 s, 74 s a microsecond, and
the 16 us start-up record at tt with 10 uA took 954 s, 60 s a microsecond.
That CI run took 49 minutes from start to end, 359 CPU minutes of
simulation in all: over the 30-minute aim on eight cores, and about three
hours on a two-core machine. The table gives each bench's share in that
run, from the start and end of each simulation; with one thread a run and
no more runs than cores, each run's wall time stands for its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Record
     - Runs
     - CPU per run, mean (longest)
     - CPU in all
   * - regulation
     - 4 us
     - 54
     - 227 s (319 s)
     - 205 min
   * - startup
     - 16 us
     - 6
     - 971 s (1384 s, slow_cold without load)
     - 97 min
   * - restart
     - 10 us
     - 3
     - 585 s (702 s, slow_cold)
     - 29 min
   * - loadstep
     - 5 us
     - 3
     - 225 s (255 s)
     - 11 min
   * - offset
     - 6.3 us, comparator alone
     - 90
     - 7 s (11 s)
     - 11 min
   * - doubler
     - 1.2 us, one stage
     - 3
     - 104 s (110 s)
     - 5 min

In an earlier sign-off run during design, the start-up at slow_cold ran
past the default 30-minute limit of a run under full load, so the startup
bench allows 90 minutes and the restart bench 60. Cutting the cost is open work: the clock generator's RC delay
lines and its 268 devices set most of the Newton iterations at every
decision.
