=====================================
tobdoublerail design failures
=====================================

Each entry gives the failure as it was seen, its cause and the fix. Figures
are schematic figures from the run named in the entry.

1. Pump
=======

1.1 V1 collapses while the booster lifts a stage-2 plate
---------------------------------------------------------

Seen
   In an open-loop pump run at tt (stage 1, booster and stage 2 driven by
   four-phase scratch sources, 100 pF and 10 uA), V1 fell from 3.22 V to
   2.31 V at every toggle and the output reached only 6.04 V.

Cause
   The booster takes the stage-2 plate charge from V1. Its lift arrived about
   1.5 ns before the stage-1 transfer PMOS had closed, so V1 had only its own
   wiring to draw on.

Fix
   A 3 pF MIM reservoir on V1, and a long-channel inverter in each booster
   lift, which brings the booster delay to 3.5 to 3.9 ns at tt so that the
   stage-2 plate rises after the stage-1 transfer switch has closed.

1.2 Open-loop output low from the charge spent on V1 at each toggle
--------------------------------------------------------------------

Seen
   With 12 pF and 3 pF flying capacitors the same run settled at 6.06 V with
   V1 near 3.2 V, against about 7 V expected from Cp.

Cause
   Each toggle draws about 4 pC from V1 beyond the stage-2 transfer: the
   booster's internal nodes (about 1.3 pC, measured on the booster alone), the
   stage-2 gate phases and their level-up coupling, and the stage-1 level-up
   drivers. Against C1 = 12 pF that costs about 0.34 V on V1 and twice that at
   the output.

Fix
   C1 = 16 pF and C2 = 4 pF (Cp = 2.0 pF, the top of the allowed range), and a
   0.1 pF level-up coupling capacitor in stage 2 in place of 0.2 pF. The same
   run then settled at 6.34 V at tt with 10 uA.

2. Comparator
=============

2.1 Latch hysteresis from the SR latch load
-------------------------------------------

Seen
   With a NAND SR latch wired straight onto the StrongARM outputs, the offset
   bench tripped at +3.1 mV going up and -3.2 mV going down, about 6 mV of
   input-referred hysteresis.

Cause
   The NAND load changes with the latch state and slows whichever StrongARM
   output is not holding the present state.

Fix
   Skewed inverters (NMOS 0.84 um, PMOS 0.42 um) between the StrongARM and a
   NOR latch. The trip points moved to +0.06 mV and -0.15 mV.

2.2 False chatter of PUMP in simulation
---------------------------------------

Seen
   At the default reltol and a 0.2 to 0.5 ns step, PUMP chattered over 2 to
   4 mV around the trip point in the offset bench.

Cause
   Integration error flipped decisions that were only a few millivolts apart
   at the StrongARM input.

Fix
   The offset bench runs with reltol = 1e-4, which gives one clean transition
   each way and agrees with a 0.1 ns run within 0.05 mV. The whole-circuit
   benches keep the default, because their decisions are far from the trip
   point except near regulation, where a wrong decision costs one packet.

2.3 Preamplifier gain at the limit
----------------------------------

Seen
   Loads of five resistor units against two in the tail gave a gain of 8.0 to
   8.4, at the edge of the minimum of 8.

Fix
   Seven units in each load give 11.0 to 11.5 with the preamplifier outputs
   still at 1.19 V at slow_cold.

3. Clock generator
==================

3.1 Long-channel receivers on the RC delay ramps
------------------------------------------------

Seen
   Toggles on falling CLK edges came 3.9 ns later than on rising ones, and the
   capture edge spread over 6.8 to 8.3 ns across corners.

Cause
   The receivers (l = 0.5 to 1 um) switched near 0.4 VDD with about 0.1 uA of
   drive near threshold at slow_cold, so the receiver and not the RC set the
   delay.

Fix
   Inverting RC stages used in pairs, so each CLK edge sees one rising and one
   falling ramp, with ratioed l = 0.15 um receivers. The capture edge now lies
   between 7.52 and 7.91 ns at the three corners.

3.2 Sequencer step depending on the direction of the phase
----------------------------------------------------------

Seen
   Step spacings ran from 1.15 to 1.81 ns, 0.2 to 0.35 ns apart between the
   two directions.

Cause
   One RC per tap with an off-centre receiver threshold, and the complement
   of the phase leading it while the taps were driven from the true phase.

Fix
   Each tap is two inverting halves, and the complement of every tap leads it
   by one inverter. The steps now lie between 1.18 and 1.74 ns.
