=====================================
tobdoublerail design failures
=====================================

Each entry gives the failure as it was seen, its cause and the fix. Figures
are schematic figures from the run named in the entry unless the entry
calls them extracted.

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

1.3 Stage-1 latch held by the clamped pull-down alone
-----------------------------------------------------

Seen
   With only the pull-down to VSS behind a PMOS clamp on VLO, the stage-1
   level-up latch stuck with lua near 1.8 V (stage1 bench, slow_cold).

Cause
   The clamp stops the node at VLO plus the body-affected PMOS threshold,
   and the cross-coupled latch NMOS then holds the other node.

Fix
   A second cascoded pull-down ends in a switch to VLO, which is VSS in
   stage 1, so the stage-1 latch has a DC-defined state. The same limit
   leaves stage 2 set by its kicks alone (listed in the open items).

1.4 Both n-well selectors conducting in the dead time
-----------------------------------------------------

Seen
   With each n-well selector gated by the opposite flying node, the doubler
   bench read 32 % reverse charge at slow_cold.

Cause
   In the dead time both flying nodes are low, so both selectors conduct
   and VOUT discharges through the wells into the falling node.

Fix
   The selectors are gated by VOUT again. No node ran above its well in
   regulation (doubler bench, slow_cold and fast_hot).

1.5 Reverse charge read through integration ringing
---------------------------------------------------

Seen
   With the NMOS port metered directly, the doubler bench read 10 % reverse
   charge through the NMOS pair.

Cause
   Trapezoidal integration rang step to step in the device-capacitance
   currents of the metered port.

Fix
   The doubler bench integrates with Gear. The figure then read 1.29 % at
   slow_cold.

1.6 Complement latch node kicked past its rail
----------------------------------------------

Seen
   In the doubler bench at fast_hot, luab was kicked 0.61 V past V1 at every
   toggle.

Cause
   The complement node carries no driver load, so the same coupling gives
   it a larger kick than the driven node.

Fix
   The complement side has its own coupling, 3 um against 5 um in stage 2.
   Every latch node then stayed within 0.14 V of its rails at slow_cold
   and fast_hot.

1.7 Well coupling forward-biasing the source junction
-----------------------------------------------------

Seen
   With a 4 um MIM from each stage-2 p-well to its flying node, the
   doubler bench read 0.65 V at a switch source at fast_hot, and an 8 um
   plate in stage 1 read 0.70 V (stage1 bench, fast_hot).

Cause
   A rising node lifts its well over VIN before the selector to VIN
   conducts.

Fix
   Smaller plates with wider selectors (2 um and 4 um in stage 2, 5.5 um
   and 10 um in stage 1), which balance the drain and source junctions.
   The start-up case stays open under failure note 4.1.

1.8 Replica clamp draining the upward kick
------------------------------------------

Seen
   With the stage-2 clamp gates moved from VLO to a replica level one PMOS
   drop below it, the level-up delay rose from 0.42 to 1.31 ns and the
   transfer end from 26.53 to 27.66 ns (doubler bench, slow_cold).

Cause
   The pull-down of the kicked node is switched by the complement phase,
   which stays on until the complement inverter has switched. Its clamp
   (then 6/1 um) now reached VLO and drained the kick as it rose.

Fix
   A PMOS on the gate phase itself in series, which cuts the path off as
   the phase rises, and a 3/0.5 um clamp. The level-up delay returned to
   0.40 ns and the transfer end to 26.62 ns.

1.9 Holding clamp drawing four times its replica share
------------------------------------------------------

Seen
   At tt with V1 at 3.3 V, a clamp holding its node at VLO took 177 nA,
   where the ratio of clamp to replica gave 39 nA (levelup bench,
   operating point).

Cause
   Drain-induced barrier lowering at 0.5 um. The clamp holds about 3 V,
   the diode-connected replica 0.8 V.

Fix
   A wide 16/0.5 um replica. The static current from V1 is 0.11 to
   0.53 uA at 3.3 V over the three corners.

1.10 Stage-2 latch stuck midway under a DC flip
-----------------------------------------------

Seen
   With a 2/1 um clamp on the kicked node, latch B stayed at 4.5 V on lub
   (tt, V1 3.1 V, VOUT 5.5 V). With a 4 um series PMOS, slow_cold at 3.0
   and 5.7 V stuck at 4.94 V and drew 64 uA from VOUT.

Cause
   The pull-down lost to the 1 um latch PMOS. In the second case the
   series PMOS source sits at the cascode source, about 1.6 V at
   slow_cold, and conducts little.

Fix
   A 3 um clamp and a 10 um series PMOS. Every latch now flips from a
   wrong start in 3.6 to 4.3 ns at the regulation span (levelup bench).

1.11 Stage-1 plate lead cut by the stage-2 clamp path
-----------------------------------------------------

Seen
   After the replica clamps went in, the stage-1 PMOS opened only 0.14 ns
   ahead of its plate fall at slow_cold (stage1 bench, V1 held at 1.7 to
   3.8 V), against 0.41 ns before.

Cause
   The subcircuit is shared, so stage 1 took the wide clamped path too,
   with its 10 um PMOS on GA1 and GB1, although the pull-down to VSS
   already holds the stage-1 latches.

Fix
   The path is scaled by kclamp, 0.2 in stage 1. The lead is 0.26 ns at
   slow_cold.

1.12 Stage-2 transfer widths paid from the packet
-------------------------------------------------

Seen
   To end the stage-2 transfer before the next strobe, a 40 um transfer
   PMOS with 80 um booster plate drivers (24 and 40 um before) ended it
   23.4 ns after the CLK edge at slow_cold (doubler bench), but the
   regulation record at slow_cold with 10 uA lost 16 % of its packet
   (8.18 to 6.84 mV) and drew 190 uA against 161 uA.

Cause
   The booster takes its gate charge from V1, which the doubler bench
   holds ideal, so only the whole rail shows the cost. Taken one at a
   time, the 80 um drivers cost 13 % of the packet and the 40 um switch
   4 %.

Fix
   Most of the width went into the switch: 48 um switches and 48 um plate
   drivers, 8 % of the packet (7.52 mV) and 176 uA at slow_cold.

1.13 Stage-2 latch without a DC flip below 1.5 V of span
--------------------------------------------------------

Seen
   With the bench at the top cell's stage-2 sizes (48 um transfer PMOS in
   place of the 24 um it had simulated), both latches kept their wrong
   start for 200 ns at a span VOUT - V1 of 0.5 V at every corner, and at
   1.0 V latch B stayed midway at tt (pgb 3.41 V, 2.18 uA from VOUT) and
   both stayed wrong at slow_cold. From 1.5 V every gate flipped in 3.7 to
   17.9 ns with at most 0.53 uA (levelup bench, schematic).

Cause
   Below about the sum of the NMOS and PMOS thresholds the cross-coupled
   pair does not regenerate, and the driver's 12 um PMOS sees only the
   span on its gate. In operation the kicks set the latch at every toggle.

Fix
   The row levelup_flips counts the pairs from 1.5 V of span, which the
   rail holds in regulation and after a short pause, and reads none missed
   at any corner. The static current of every pair stays in
   levelup_static, which the midway latch at 1.0 V and the inverted rails
   still miss (failure note 4.1).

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

2.4 Preamplifier lagging the packet at the next strobe
-------------------------------------------------------

Seen
   In the regulation records at slow_cold with 10 uA, 2 of 25 toggle
   intervals at nominal devices were toggles on consecutive decisions, and
   mismatch samples 2 and 3 had 3 and 4 of 13 (CI run of da6af6f). Each
   such pair followed a toggle taken one decision late, whose packet left
   VOUT 3 to 4 mV above the level at which the comparator otherwise
   declined.

Cause
   The nominal record at slow_cold with 10 uA was run again with FB, VREF
   and both preamplifier outputs saved (extracted comparator and divider)
   and read at every strobe. FB sat 0.65 mV of VOUT below 2/11 of VOUT at
   every strobe, and less than 0.05 mV more after a toggle, so the divider
   had settled on each packet. The preamplifier output still lagged by 2.2
   to 3.0 mV of VOUT at the strobe after every toggle. Its loads of seven
   16 kOhm units (112 kOhm) settled to 63 % in 4.55 ns at slow_cold
   (preamp bench, extracted), and the packet lands 18 to 23 ns after its
   CLK edge.

Fix
   Two units in each load and two in parallel in the tail (32 and 8 kOhm),
   which keep 0.55 V across each load and a gain of 9.4 at slow_cold (8.5
   at ss, 1.7 V, 85 C), with the resistor array redrawn as D T N P P N T D.
   The extracted preamplifier settles to 63 % in 0.92, 1.01 and 0.83 ns at
   tt, slow_cold and fast_hot (blocks bench). In the same record the lag after a toggle fell
   to -0.2 to +0.4 mV of VOUT, no toggle followed another on the next
   decision, and the ripple fell from 17.9 to 14.6 mV at a mean of
   5.501 V. The tail draws about 24 uA more, so the no-load supply current
   at tt rose from 51.4 to 75.6 uA (regulation, nominal). The offset sigma
   of 30 samples is 2.13, 2.13 and 2.10 mV at tt, slow_cold and fast_hot
   (offset bench, extracted comparator). The row regulation_back_to_back
   holds the nominal records at 10 uA to no such pair at every corner.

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

3.3 Phase flop settling in its other state within one time step
-----------------------------------------------------------------

Seen
   Once every regulation record saved PUMP, the nominal record at fast_hot
   without load failed: the phase moved at 0.215 us with PUMP low and the
   output at 5.531 V, after the stage-2 latch change and with ngspice's
   default tolerances. The same toggle appeared in the first 0.3 us of a
   copy of that record.

Cause
   The capture clock switches completely inside one 0.5 ns step. The flop
   nodes hold a few femtofarads, so even a swing of 1 V moves a few
   femtocoulombs, under ngspice's charge tolerance of 10 fC, and the step
   control does not reject a step in which the flop settles in its other
   state (failure notes 7.2 and 7.3 below).

Fix
   A 20 fF MIM on each of the four flop nodes. The short copy then
   toggled only on requests, and so did a 2.2 us record with trtol = 15
   that had toggled three times without a request before. A slower capture
   buffer alone (0.42/0.5 and 0.42/1 um) still left two.

3.4 Clock buffer driving the CLK port
-------------------------------------

Seen
   A rerun that saved the clock generator's internal clock stopped with
   "no such vector xdut.xclkgen.clk".

Cause
   ngspice ignores case, so the buffered clock net clk was the port CLK
   itself. The second buffer inverter drove its own input and held the
   port against the 100 Ohm clock source, and every delay line, the strobe,
   the capture clock and the enable synchroniser took that node.

Fix
   The buffered clock is clk_buf. No other cell has a net that differs
   from a port only in case.

4. Whole circuit
================

These were seen in the sign-off run of the first cut. Each stays open, with
its row in the pending list where a row covers it.

4.1 Switch junctions forward-biased at start-up and restart
-----------------------------------------------------------

Seen
   startup reads 1.44 to 1.65 V and restart 1.32 to 1.45 V of forward bias,
   always at a stage-1 NMOS drain, against the 0.4 V row of the project's
   own. The sign-off run of CI on a clean clone, the first to finish every
   slow_cold start-up, read 1.40 to 1.65 V at start-up (schematic).

Cause
   In the four-phase order a flying node's plate falls one step before the
   opposite plate rises and bootstraps this node's NMOS gate. While V1 is
   low the node falls below VIN, and its drain junction in the VIN p-well
   carries the refill until the gate arrives. In regulation the same fall is
   only 2 VDD - V1 below the low level, about 0.4 V.

Attempts
   Four are recorded, each on the schematic. The rows stay missed and
   listed.

   1. The first cut: transfer PMOS n-wells switched to the higher of node
      and output, NMOS in isolated p-wells on VIN. 1.40 to 1.65 V at a
      stage-1 NMOS drain (startup, every corner).
   2. Each NMOS p-well selected to the lower of VIN and its flying node by
      two cross-coupled NMOS, and the latch nodes of both stages added to
      the probes. Stage-1 drain 0.81 V, but the newly probed stage-2 latch
      nodes read 1.33 V (startup, slow_cold, no load).
   3. Wider well selectors (10 um in stage 1, 4 um in stage 2), a MIM from
      each p-well to its node (5.5 and 2 um plates), and the stage-2 latch
      coupling split per side (5 and 3 um). In the doubler bench every
      latch node stays within 0.14 V of its rails and the junctions read
      0.19 and 0.26 V at slow_cold and fast_hot. The whole start-up reads
      1.23 V at tt, 1.26 V at slow_cold without load and 1.17 V at fast_hot
      with 10 uA, at the stage-2 latch nodes, with the stage-1 drain at 0.27
      to 0.41 V (startup runs of their own, 2026-12-21).

   4. The stage-2 latch's coupling plates driven through transmission
      gates that pass the whole gate phase only above a span of 1.6 to
      1.8 V (an NMOS sense with its body on VSS and its source on VLO),
      and below it a swing that grows with the span. The doubler bench
      held (transfer end 24.9 ns at slow_cold, reverse charge 3.67 %), but
      the start-up at tt with 10 uA stalled near 4.0 V from 2.4 to 6.3 us
      and a restart from 3.0 V at slow_cold stayed near 4.0 V for the
      whole record. The junction figure stayed at 1.16 V at tt and read
      0.75 V after the restart (startup and restart runs of their own,
      2026-12-21). Not taken.

   A larger well coupling traded the drain junction for the source
   junction: the rising node lifts the well over VIN before the selector to
   VIN conducts (0.65 V at fast_hot with a 4 um plate in stage 2).

Analysis
   The stage-2 latch kick is about 0.55 V1, while the latch span VOUT - V1
   is only a few hundred millivolts early in a start-up, so the kicked node
   passes its rail by up to the difference. No MOS clamp conducts enough
   below 0.4 V (a native 5 V NMOS diode passes 1 to 2 uA at 0.45 to 0.55 V,
   against tens of microamperes of kick current). A kick that scales with
   the span, or kicks held off until the span exceeds about 1.5 V, would
   remove it; the second needs a DC-defined stage-2 latch first. Attempt
   4 showed that the full kick is what flips the stage-2 latch between
   about 1.0 and 1.5 V of span, where its replica clamps do not yet hold
   it, so a kick held off there stalls the pump instead. It also left the
   junction figure where it was, so part of the overshoot comes from
   elsewhere (the power-up before the sense settles, or coupling other
   than the latch plates), which a record of the latch nodes against time
   would show. A latch held at DC down to about 1 V of span is the next
   step, so the rows are not claimed out of reach.

   The review of the drawn-core release ran that record (tt, 10 uA, the
   four stage-2 latch nodes with V1 and VOUT, design review record,
   section 5, E1). V1 lies above VOUT by up to 1.85 V until about 1.4 us
   after enable, so the latch, between VLO = V1 and VDRIVE = VOUT, has no
   node that lies inside both rails, and the nodes sat 1.16 to 1.23 V
   above VOUT and 0.84 to 0.88 V below V1. The kick is therefore not the
   cause of the figure, and no change to it can remove it; rails that never
   invert are the next step. This release made no circuit change, so the
   rows stay missed and listed, and are not claimed out of reach.

   A start-up record at tt with 10 uA over the first 3 us, with VOUT, V1,
   the four stage-2 latch nodes, the transfer gates, the flying nodes and
   every switch well saved (signoff sim of the start-up deck cut to 3 us,
   schematic pump, extracted comparator and divider, 2026-12-22), shows
   that rails that never invert are needed but are not enough. The rows
   are read at three further places.

   - After VOUT passes V1 at 1.4 us the latch span VOUT - V1 stays below
     the 0.55 V1 kick until about 2.0 us (VOUT 3.9 V, V1 2.65 V), and the
     latch nodes pass their rails by 0.8 V there. Each node falls by the
     kick below the rail it was restored to and comes back above the
     other.
   - Through the same first 1.4 us the other stage-2 junctions read 0.71 V
     (restorer drain, xmra), 0.60 and 0.61 V (transfer PMOS drains in their
     n-wells) and 0.57 V (NMOS drains). With VOUT far below V1 a flying
     node falls to about VOUT - V1 as its plate falls, is refilled to V1
     and is lifted to 2 V1 at the next toggle, and its wells lag these
     edges.
   - In the first 50 ns after enable, while V1 rises from 1.3 to 2.0 V,
     the stage-1 restorer source reads 0.64 V, an NMOS drain 0.61 V and a
     transfer drain 0.59 V.

   Six further attempts were run on the same record and on the doubler
   bench at slow_cold (reverse charge 3.80 % before them). Each moved the
   stage-2 latch and driver NMOS bodies from VLO to VSS, which removes
   every junction below a latch rail, and put the latch and driver PMOS
   into n-wells of their own. None was taken.

   5. Each side's n-well held at the higher of its transfer well and V1
      by a 1 um cross-coupled pair (gates on VLO and on the transfer
      well). From 0.6 us every latch node stayed within 0.4 V of its well,
      but the well lagged V1's rise at enable and the first plate edges:
      0.92 V at the transfer well against the new well, 0.67 V at V1 and
      0.62 V at a latch node. Reverse charge 3.90 %.
   6. The same pair at 4 um with 12 fF of well capacitance. 0.43 V from
      0.6 us, but 0.97 V at enable. Reverse charge 3.62 %.
   7. One n-well for both latches at the higher of the two flying nodes,
      and the complement coupling halved. The well followed the flying
      node that had just transferred and fell 0.95 V below VOUT at each
      crossing of the plates (1.8 to 2.9 us). Reverse charge 3.45 %.
   8. Attempt 6 at 8 and 4 um with a 40 fF MIM from the well to VLO, so
      that it follows V1 at enable. The larger well loaded the transfer
      well's 2 um selectors, and the transfer drain read 0.91 V against
      the 0.60 V before. Reverse charge 3.17 %.
   9. The pair fed from a selector of its own on the flying node and VOUT
      (2 um), 12 um on the feed and a 40 fF MIM from the well to that
      selector's output. The new selector's drain read 1.09 V. Reverse
      charge 4.32 %.
   10. Attempt 6 with the transfer well selectors widened from 2 to 4 um.
       The start-up figure at tt fell from 1.23 to 0.98 V, at the new pair, but
       the stage-1 latch (in its own well now) read 0.89 V and the
       transfer drains 0.62 V. Reverse charge 4.18 %.

   The rows therefore need three things together: latch and driver NMOS
   bodies on VSS with their PMOS in a well that follows the flying node's
   high level without loading the transfer well, a start-up in which VOUT
   does not lag V1 by more than a few hundred millivolts (a bypass from
   V1 that a replica of the clamp level turns off as VOUT passes V1, which
   would also charge the output from stage 1 directly), and wells that
   keep up with the flying nodes while the latch span is below the kick.
   The rows stay missed and listed. Ten attempts are recorded, but the
   analysis names changes not yet tried, so they are not claimed out of
   reach.

4.2 Reverse charge at slow_cold
-------------------------------

Seen
   The doubler bench reads 9.4 % of the forward packet coming back through
   the stage-2 PMOS pair at slow_cold, against 3.7 % at tt and the 5 % row
   of the project's own.

Cause
   The bench metered the whole stage output port, which also feeds the
   level-up latches and the PMOS gate drivers, about 0.15 pC a toggle
   against a forward packet of about 1.8 pC at slow_cold.

Fix
   The doubler takes its gate-phase and level-up supplies on ports of its
   own (VPHASE, VDRIVE), and the bench meters each switch pair alone and
   prints the drive charge apart. The row then read 2.26 %, 1.04 % and
   0.59 % at slow_cold, tt and fast_hot (doubler bench, 10 uA).

4.3 Partial toggle in one mismatch sample
-----------------------------------------

Seen
   In the regulation run at slow_cold, 10 uA, sample 7, V1 fell from 3.02 V
   to 2.29 V and CKB2 dipped from 3.0 V to 1.2 V at 1114 to 1120 ns while
   neither gate phase of stage 2 changed. The output held regulation.

Cause
   Not traced in that record, which is gone. The event sits about 9 ns
   after a CLK edge, like the phase-flop flips of failure notes 7.1 and
   7.2, which a long time step across the capture edge produced in the
   simulator.

Fix
   Every whole-circuit deck limits the step to 0.5 ns (failure note
   7.2). The case is not rerun on its own.

4.4 Start-up overshoot without load
-----------------------------------

Seen
   With no load at fast_hot the output was still at 5.671 V, above the 3 %
   band, over the last 2 us of the 16 us start-up record.

Cause
   The kit's res_high_po model puts half of each unit's poly capacitance to
   substrate at either end, so every tap of the divider lags a ramp by
   about 0.5 us, which the two lumped speed-up capacitors did not cancel.
   FB read up to 7 % below 2/11 of VOUT after the fast rise.

Fix
   Each tap is balanced by a MIM to TOP, FB has eleven equal plates, and
   the divider is drawn and extracted. The start-up peaks read 5.519 to
   5.550 V (startup, tt at both loads, slow_cold without load, fast_hot
   with 10 uA), held by the row startup_peak.

4.5 Gate stress of the stage-1 level-up latch at restart
--------------------------------------------------------

Seen
   The restart bench reads up to 5.15 V across the gate and drain of a
   stage-1 level-up latch device at fast_hot, under the 5.5 V limit but over
   the 4.5 V budget. Start-up from 0 V stays under 4.8 V.

Cause
   Not traced. The latch nodes take the coupled gate-phase step on top
   of V1 while V1 is still low after the restart.

Fix
   None made for this case alone. The restart deck now sets every state
   that the cells require, and the stage-1 latch has a DC-defined state;
   the restart figures of the CI run give the gate stress again.

4.6 Regulation lost after a start-up without load at slow_cold
--------------------------------------------------------------

Seen
   In the startup bench at slow_cold with no load (a run of its own with
   ``signoff sim``), the output rose to 5.80 V at 6 us, fell faster than the
   divider alone could drain it from 8 us, and then stayed at 5.25 V from
   11 us to the end of the 16 us record with FB at 0.95 V, below VREF. No
   locked row reads this case as a failure, because the start-up row is
   taken at 10 uA (7.99 us at slow_cold) and the stress rows were met.
   The sign-off run of CI on a clean clone repeated it: final output
   5.248 V, settling into the 2 % band of that value at 9.09 us.

Cause
   The stage-1 level-up latch failed to flip. It was flipped only by two
   capacitive kicks of at most VDD each, which stop flipping it once V1
   passes about 1.9 VDD, and V1 drifted up through the NMOS gate dividers
   at light load. A missed flip leaves a transfer PMOS on while its plate
   falls, which collapses V1.

Fix
   The stage-1 latch now has cascoded pull-downs from the gate
   phase and its complement to VSS, a DC-defined state, and VNH2 draws
   0.5 uA instead of 2.6 uA. The same start-up then reached 5.503 V with a
   peak of 5.509 V (startup, slow_cold, no load, extracted comparator and
   divider). The row startup_final holds the case at every corner.

4.7 Stage-2 transfer past the next strobe at the slow crossings
----------------------------------------------------------------

Seen
   With the 48 um stage-2 path the transfer ends 24.9 ns after its CLK
   edge at slow_cold (doubler bench, CI run), but 27.3 ns at ss, 1.7 V,
   85 C and 26.8 ns at ss, 1.7 V, -20 C with MIM high (make crossings).

Cause
   At ss, 1.7 V, 85 C the stage-2 switch closes 19.6 ns after the CLK
   edge, as at slow_cold, but the transfer then takes 7.6 ns to fall to
   2 % of its peak against 5.2 ns at slow_cold. At 85 C the booster's
   48 um plate PMOS is about 260 Ohm in series with about 240 Ohm of
   switch. The four lifts also took 4.4 to 5.1 ns against the plan's 2 to
   4 ns, 1.6 to 2.4 ns of it in the long-channel middle inverter, and the
   rising lift was 0.97 ns slower than the falling one at slow_cold.

Attempts
   Each was run on the doubler bench (schematic), the transfer end given
   at ss, 1.7 V, 85 C.

   1. The middle-inverter PMOS of every lift 2 um wide instead of 1 um,
      to balance the lifts: 26.0 ns, but a rising plate now came before
      the other had fallen and 28.5 % of the packet flowed back.
   2. A 96 um plate PMOS with a 12 um driver: 25.7 ns, the transfer
      itself 6.0 ns.
   3. A 144 um plate PMOS: 25.2 ns, and the switch closed only 0.95 ns
      after its plate.
   4. Attempt 2 with a 1 um hold in every lift: 23.6 ns, but the plate
      step shrank to 0.93 ns.
   5. to 8. Attempt 2 with separate rising and falling holds, 1.0 to
      1.5 um: 23.8 to 24.6 ns, each losing either the close lag, the
      open lead at slow_cold or the plate step at the slow crossings.

Fix
   Attempt 2 with a hold of 1.45 um for both plate edges and the rising
   gate phase, and 2 um for the falling gate phase. The transfer ends
   24.5 ns after its edge at ss, 1.7 V, 85 C, 24.2 ns at ss, -20 C with
   MIM high and 22.6 ns at slow_cold, and the reverse charge stays under
   3.8 % (doubler bench, schematic). The larger driver draws about 0.5 pC
   more from V1 a toggle, so the supply current at 10 uA rises (slow_cold
   169.7 to 189.6 uA, CI runs, schematic pump with the extracted
   comparator and divider). The falling gate phase keeps 2 um because a faster
   one puts the next toggle's switch-opening kick inside the window in
   which the doubler bench measures this transfer (0.09 ns after its end
   at fast_hot).

4.8 Restart states that the rail never holds
--------------------------------------------

Seen
   The restart deck preset V1 at 3.5 V with VOUT at 5.4 V and 2.6 V with
   3.0 V. Pause records of the rail at tt without load read V1 at 2.94 V
   when VOUT reaches 5.4 V (4.9 us after EN falls) and 2.00 V at 3.0 V
   (168 us), and the fully decayed rail holds VOUT 0.95 V under V1 (0.66
   against 1.61 V after 2 ms). The stage-2 on gate was preset at VNH2 plus
   0.93 V1, 6.38 V, where the record reads 5.64 V.

Cause
   V1 was taken to drift up through the NMOS gate dividers, but with EN
   low both gate strings pull it toward (VOUT + 5 VDD)/6. The on-gate
   preset took the plate swing, the level just before a transfer, where
   at rest the gate holds VNH plus 0.93 of the stage's own step VOUT - VIN.

Fix
   make pause writes the restart presets from pause and decay records at
   every corner, each column naming its record and time, with the
   transfer n-wells preset too, and the restart row gains the decayed
   rail as a third case. The on gate rests at VNH + 0.93 (VOUT - VIN).
   From these states the restart at tt with 10 uA reads 0.32 V after a
   short pause and 0.82 and 1.23 V after a long pause and from the
   decayed rail, at the stage-2 latch nodes (failure note 4.1).

5. Layout
=========

5.1 Unused gate pads under the metal-1 minimum area
---------------------------------------------------

Seen
   Magic's full DRC of the first comparator drawing reported 69 metal-1
   minimum-area errors.

Cause
   The kit's MOSFET generator draws a gate contact pad at both ends of each
   device. The pad that no wire lands on is smaller than the metal-1 minimum
   area on its own.

Fix
   Both pads of every device get a metal-1 landing.

5.2 Ideal wire capacitor in a drawn schematic
---------------------------------------------

Seen
   LVS of the comparator refused the 20 fF capacitor on PUMP as an ideal
   element.

Cause
   The schematic carried the estimated wire load of the PUMP net inside the
   cell.

Fix
   The comparator schematic holds only devices. The PUMP wire, which runs
   between two blocks in the undrawn top level, is estimated in the top cell
   and in the offset bench.

5.3 Planted crossed gate read as a short
----------------------------------------

Seen
   The first version of the planted comparator fault made LVS report INP and
   INN shorted instead of a crossed gate.

Cause
   The two gate nets of the input quad shared one track row, so moving one
   gate contact merged the nets.

Fix
   Each gate net has a track row of its own, and the script stops with an
   error when two nets would overlap in a row.

5.4 Decisions alternating after the first comparator drawing
------------------------------------------------------------

Seen
   A transient run of the extracted comparator alone at slow_cold, nominal
   devices, with a steady 0.5 mV input (a run outside the project's benches)
   alternated its decision at every strobe. The worst decision delay of 30
   samples was 7.4 ns, over the 6 ns that the decision timing allows.

Cause
   A decision's kick stayed on the preamplifier outputs until the next
   strobe, about 4 mV against 0.6 mV on the schematic. The outputs ran
   0.9 um beside the StrongARM's inner nodes and carried 16 fF of wire.

Fix
   Both logic rows bring their drains into one middle channel, so the
   preamplifier outputs no longer run beside the StrongARM. The same run
   then decided consistently. About 2 mV of kick is still left, from the
   13 fF of wire that the preamplifier outputs carry, and the extracted
   decision delay is 2.70, 4.60 and 1.76 ns at tt, slow_cold and fast_hot
   (offset bench, worst of 30 samples).

5.5 Divider step ratio moving with the corners
----------------------------------------------

Seen
   With a small plate from FB to TOP and a large one from FB to VSS, the
   divider bench read 0.25 % FB error at slow_cold and fast_hot
   (schematic).

Cause
   The kit's MIM edge bias changes plates of different sizes by different
   amounts, so the capacitive ratio left 2/11 at the corners.

Fix
   Eleven identical 25 um plates, two to TOP and nine to VSS. The error
   then read 0.071 to 0.092 % on the extracted divider.

5.6 MIM spacing to the TOP wire
-------------------------------

Seen
   Magic's DRC of the divider failed capm.11: the TOP wire ran 1.2 um from
   plates on VSS, where 1.34 um is required.

Fix
   A 1.7 um gap between the plate column and the TOP wire.

6. Measurements
===============

6.1 A start-up that balances below regulation passed the settling row
---------------------------------------------------------------------

Seen
   The settling measurement took its 2 % band around the record's own final
   value. A start-up that balances at 4.5 V therefore settled in a few
   microseconds and passed, and the slow_cold start-up without load that
   stuck at 5.25 V settled in 9.09 us by that measure.

Cause
   Nothing tied the final value to the regulated level.

Fix
   The start-up settling fails with a message unless the mean of the last
   2 us lies within 5.335 to 5.665 V, in the start-up and restart decks. The
   final value and the peak after enable are printed as figures of their
   own, and a record that balances at 4.5 V is in the tests.

6.2 A no-load regulation record could pass with a dead pump
-----------------------------------------------------------

Seen
   The regulation record started at 5.5 V and lasted 4 us. Without load the
   dividers drain the output by only 10 to 40 mV a microsecond, so the
   record stayed inside the 3 % band with few or no toggles, and the supply
   current was averaged over a window that could hold none.

Cause
   The start state already met the row.

Fix
   The record starts 200 mV low at both loads, so the loop must pump the
   output up by itself. The no-load record runs 5 us and the 10 uA record
   3 us. A record with fewer than two toggles after the first microsecond
   fails, and the supply current is averaged from the first to the last
   toggle of the window, over whole toggle intervals.

6.3 Repeated time stamps read as a damaged record
-------------------------------------------------

Seen
   In the CI run of the comparator's configuration, one of 90 offset runs
   (slow_cold, sample 2) gave no figure: the record reader stopped at a row
   whose time, 5.8305 us, equalled the one before it.

Cause
   ngspice stepped less than the ten printed digits just after a strobe
   breakpoint, so two rows carried the same time. The reader treated any
   time that did not increase as damage.

Fix
   A repeated time keeps the later row. Only a time that goes back fails
   the record, and both cases are in the tests.

6.4 Record end cutting a level-up edge
--------------------------------------

Seen
   At one crossing the doubler bench failed with "v(ga2) has 24 rise
   edges, v(xstage.pga) 23", and neither its reverse charge nor its
   transfer end was read.

Cause
   The last gate phase edge fell 0.1 ns before the end of the record, with
   no time left for the level-up to follow.

Fix
   The gate order compares only phase edges more than 10 ns before the
   end, each with the gate edges up to 25 ns after the last of them. On
   the three CI doubler records every figure came out as before.

6.5 A decision after the capture edge read as a toggle without request
----------------------------------------------------------------------

Seen
   In the CI run of the wider booster plate driver, two of the eight
   mismatch samples at slow_cold with 10 uA (samples 2 and 3) failed the
   regulation record with one toggle without a pump request each. In
   sample 2 PUMP rose 5.6 ns after one CLK edge, the phase toggled, and
   after the next edge PUMP stayed high until 10.8 ns and then fell. The
   capture edge, at about 8.3 ns, found it still high, and PA fell 2.9
   ns after PUMP.

Cause
   FB lay within a fraction of a millivolt of VREF, and the StrongARM
   latch took 10.8 ns to resolve, past the capture edge. The SR latch
   still held the previous decision, so the flop toggled on it, as it is
   meant to. The check read PUMP at the PA edge, after the new decision,
   and counted the toggle as one that no request asked for.

Fix
   The regulation record saves the capture clock, and the check reads
   PUMP at the last capture edge before each toggle. A toggle taken on a
   decision that came after the capture is printed as late_decisions;
   the only cost is one packet when the comparator cannot tell. Rerun
   of samples 1 to 3 at slow_cold with 10 uA (schematic pump, extracted
   comparator and divider): no toggle without a
   request, one late decision in samples 2 and 3 each.

6.6 A stopped pump read as a record without figures
---------------------------------------------------

Seen
   A copy of the rail with the planted clock-generator fault (the toggle
   enabled by the inverted PUMP), regulation at tt with 10 uA: the pump
   never toggled from the 5.3 V start, the post script stopped on its
   check of two toggles, and function_tt read not measured. The fault
   check counted that as a crash, not a catch.

Cause
   The regulation record guarded against a pump that never ran by
   stopping with an error, which leaves no value for any row.

Fix
   The record prints its output figures whatever the toggles, and a row of
   the project's own, regulation_toggles, holds every record to two
   toggles in its window. A stopped pump now fails that row and, once the
   output has left its band, function_tt, both by value; the figures that
   need whole toggle intervals are left out and their rows read not
   measured. The same copy then read a mean of 5.073 V and missed
   function_tt.

6.7 The weak pump of the stage-2 fault refused by the packet shape
-------------------------------------------------------------------

Seen
   In the first CI run of the model, the planted stage-2 capacitor fault
   was not caught: the blocks bench stopped at slow_cold with "the current
   after the dip delivers no net charge", so pump_rout had no value.

Cause
   A guard added to the packet-shape measurement for its swapped-sign test
   refused a forward part without net charge. With capacitors ten times
   too small the pump's line lies at 5.0 V, below both held levels, so
   the current after the dip is net negative, although the pump is
   measured correctly.

Fix
   The guard is gone, and the swapped-sign test checks that the shape's
   figures no longer match. The patched copy reads 36.3 kOhm, and the
   next CI run caught the fault.

6.8 A decision racing the capture edge read as a toggle without request
------------------------------------------------------------------------

Seen
   In the first CI run with the faster preamplifier, mismatch sample 2 of
   the regulation record at slow_cold with 10 uA stopped with a toggle
   without request at 0.666 us, so the rows vout and regulation_toggles
   had no value there. PUMP fell about 7.2 ns after its CLK edge, on a
   decision near the trip point, and crossed VDD/2 0.41 ns before the
   capture edge. The flop still took the high request and toggled.

Cause
   The measurement read PUMP at the capture edge itself, but the flop sees
   it through the toggle gate and its master latch, so a decision that
   lands just before the edge may not have reached it. A decision near the
   trip point can come arbitrarily late, and either outcome of the race is
   a correct toggle of the loop.

Fix
   The request counts as taken when PUMP was high at any time in the 1 ns
   before the capture edge, and such a toggle is counted as a late
   decision (two known-answer tests, 0.5 and 2 ns before the edge). A flop
   that changes state by itself, with PUMP low for the whole nanosecond,
   still stops the record. The record then reads one late decision and
   5.5023 V (post script rerun on the CI record).

6.9 Level-up rows that did not run, and a pair left out by rounding
-------------------------------------------------------------------

Seen
   In the first CI run with the level-up rows both rows read as errors:
   signoff refuses a row at every corner on a deck that never uses VDD
   unless the row says why. Once they ran, the bench's largest flip time
   read 4.28 ns at tt although the pair at V1 3.1 V and VOUT 4.6 V flipped
   in 11.9 ns.

Cause
   The rows had no reason. The bench compared the span 4.6 - 3.1 with
   1.5 V in floating point, which left that pair out of the pairs that
   must flip.

Fix
   Each row names why the bench has no VDD, and the bench compares the
   span with 1.49 V. The flip times then read 11.9, 17.9 and 9.3 ns at tt,
   slow_cold and fast_hot, with no missed flip (levelup bench, schematic).

7. Simulation
=============

7.1 Toggles without a pump request under device bypass
------------------------------------------------------

Seen
   With ``.options klu bypass=1`` the regulation record at tt without load
   (schematic pump, drawn comparator and divider) pumped the output from
   5.50 V up to 5.62 V in 5 us, with eight toggles. A rerun that saved the
   clock generator's phase flop showed its slave latch flip 7 ns after a
   CLK edge while the capture clock was low and PUMP was 0, within one
   0.85 ns time step.

Cause
   Device bypass keeps a device's last evaluation while its terminal
   voltages move less than the tolerances, so the Newton iteration of a
   long step converged on the other state of a static latch. The same
   record with KLU alone showed no toggle without a pump request.

Fix
   The sign-off ran KLU without device bypass until the phase flop got
   heavier nodes (failure note 3.3). With them, device bypass came back in the
   whole-rail decks (failure note 7.4).

7.2 Toggles without a pump request in long time steps
-----------------------------------------------------

Seen
   Without device bypass the same record (regulation, tt, no load, KLU)
   still toggled twice with PUMP at 0, at 0.39 and 0.57 us, and the output
   crept up to 5.56 V. The phase flop's slave flipped in a 0.69 ns step
   that also held the whole rising edge of the capture clock.

Cause
   The capture clock is made inside the clock generator, so it sets no
   breakpoint. The step control let one step take the whole edge, and the
   Newton iteration of that step converged on the other state of the
   slave latch.

Fix
   Every whole-circuit deck limits the step to 0.5 ns. The same record then
   toggled only on pump requests (0.8 us, run with the extra nodes saved).
   A tighter truncation tolerance (trtol = 1) also removed the toggles, at
   2.2 times the CPU time.

7.3 Toggles without a pump request under a looser truncation tolerance
-----------------------------------------------------------------------

Seen
   To cut CPU time, the regulation record at fast_hot without load (5 us,
   nominal, signoff's ngspice settings) was run again with looser step
   control and PUMP saved. With trtol = 15 it ran in 0.76 of the time,
   but the phase moved three times with PUMP low (0.64, 1.99 and 2.09 us)
   and the mean output read 5.542 V against 5.514 V. Device bypass on top
   gave five such toggles. With trtol = 15, a smaller charge tolerance
   (chgtol = 1e-15 or 1e-16) left one each, and chgtol = 1e-16 without
   the 0.5 ns step limit left three.
   The default tolerances gave none in the same record, with figures equal
   to the CI run. The option newtrunc changed nothing in this build.

Cause
   At each CLK edge the capture clock switches completely inside one
   0.5 ns step. The latch nodes of the phase flop hold a few femtofarads,
   well under the charge tolerance, so a step in which they jump to the
   other state passes the truncation check once trtol is raised. Saved
   over 0.63 to 0.64 us, the master and slave nodes went to mid-rail in
   the step that held the capture edge and resolved the other way.

Fix
   The regulation measurement now fails any record in which the phase
   moves without a pump request, so a flop that flips cannot pass unseen,
   and the flop got heavier nodes (failure note 3.3). With them the six nominal
   regulation records (three corners, both loads) ran with trtol = 15 and
   no toggle without a request, so the regulation deck uses it. The other
   decks keep the default tolerances, because their stress and junction
   figures are peaks on fast edges.

7.4 Looser step control after the flop fix
------------------------------------------

Seen
   With the heavier flop nodes, each CPU lever was run again on single
   records of their own (schematic pump, drawn comparator and divider, one
   ngspice thread, an otherwise quiet machine).

   * Device bypass: regulation without load took 160 against 199 s of CPU
     at tt, 154 s at fast_hot and 175 s at slow_cold, with no toggle
     without a request, means within 0.5 mV and ripple within 0.6 mV of the
     CI run. At 10 uA and tt, 126 against 153 s, 5.5054 against 5.5051 V.
     Start-up at slow_cold with 10 uA took 665 against 900 s, peak 5.5105
     V, gate stress 3.483 against 3.486 V, junction 1.251 against 1.248 V
     and settling 3.800 us in both. Restart from 3.0 V at slow_cold, 488
     against 650 s, gate stress 4.224 against 4.232 V. Load step at tt,
     200 against 281 s, lowest and highest output within 0.3 mV.
   * A step limit of 2 ns: regulation without load at fast_hot toggled
     once with PUMP low (2.52 us), in a 1.7 ns step that held the capture
     edge; at tt with 10 uA the ripple read 28.7 against 24.9 mV.
   * No step limit (1 ns, the print step): 15 % less CPU at tt without
     load, and the mean moved by 1.9 mV.
   * trtol = 15 in the start-up deck: 529 against 900 s at slow_cold, but
     the gate stress read 4.51 V at a booster plate driver against 3.49 V.
   * rshunt, vntol and abstol changed the CPU time of a 1 us record by
     less than the spread between repeated runs.

Cause
   The flop's 20 fF nodes are well over the charge tolerance, so bypass
   no longer hides a flip within a 0.5 ns step. A step several times
   longer still lets the Newton iteration settle the flop in its other
   state, and fast stress peaks need the default truncation tolerance.

Fix
   The regulation, start-up, restart and load-step decks run with device
   bypass. The step limit stays at 0.5 ns, and trtol = 15 stays in the
   regulation deck alone.

7.5 A packet lost under the looser truncation tolerance
-------------------------------------------------------

Seen
   With the faster preamplifier (failure note 2.4), mismatch sample 8 of
   the regulation run at slow_cold with 10 uA toggled on two consecutive
   decisions, at 1.192 and 1.215 us, and read 17.0 mV of ripple against
   12.6 to 15.0 mV in the other samples. The first of the two toggles
   delivered no packet: VOUT was 2 mV lower 22 ns after it than before it.
   Its stage-1 plate CKB1 fell 0.9 ns after the gate phase GB1, against 1.4
   to 2.4 ns at every other toggle of that record, while the stage-1
   transfer PMOS was still on, and V1 fell from 3.02 to 2.79 V. The
   decision that asked for it was marginal, with the preamplifier outputs
   0.19 mV apart at the strobe and PUMP rising 3 ns after it. The next
   decision asked for a packet again, as it should. The case resembles
   failure note 4.3.

Cause
   The regulation deck's truncation tolerance of 15 (failure note 7.3). The
   same nine records (nominal and eight samples) with the default
   truncation tolerance, device bypass kept, had no toggle without its
   packet and no toggle on consecutive decisions. Sample 8 read 5.5199
   against 5.5204 V and 12.7 against 17.0 mV, and the nine records took
   24.1 against 17.0 CPU minutes.

Fix
   None made. The deck keeps trtol = 15, and the row
   regulation_back_to_back holds only the nominal records, which read no
   such pair at either tolerance. Holding the mismatch samples to it needs
   the default truncation tolerance in the regulation deck, about 1.4
   times its CPU time, or a stage-1 plate fall taken from its PMOS gate,
   which would make the lead independent of the time step.

7.6 Phase flop flipped in a decay record with the clock running
---------------------------------------------------------------

Seen
   An early 2 ms decay record at tt with 10 uA, run with large time steps
   and CLK running, moved the phase with EN low.

Cause
   A clock edge crossed inside one long step, as in failure note 7.2.

Fix
   The decay deck holds CLK low throughout and starts from the state that
   the pause record holds as EN falls, and the pause post script fails
   any record whose phase moves after EN falls. Over the
   first 10 us the clock-stopped and clock-running pause records differ
   by at most 1.1 mV on VOUT and 4 mV on V1.

8. Model
========

8.1 One packet per decision without the preamplifier's settling
----------------------------------------------------------------

Seen
   A first form of the model equations, in which the comparator decided
   on FB itself at each strobe, was run as a short script with the block
   parameters of the pump bench at slow_cold (outside the project, not
   committed). Over the window from 1 to 5 us of the regulation start at
   10 uA it gave 15.1 mV of ripple and no back-to-back toggle, against
   18.1 mV and three back-to-back toggles in the transistor record of the
   same start (schematic pump, extracted comparator and divider), 17 %
   low.

Cause
   A record of the transistor rail with FB, VREF and both preamplifier
   outputs saved (slow_cold, 10 uA, 5 us) showed each pair following a
   toggle taken about 2.8 mV under the trip point. The dip ahead of that
   packet drives the preamplifier toward a pump decision, and the packet
   arrives 18 to 23 ns after its CLK edge, so at the next strobe the
   preamplifier output still lags the packet by about 3 to 4 mV of VOUT.
   The decision after it then asks for a second packet. The dip and the
   second packet are also what set the lowest and highest output, so a
   model without them reads the ripple low.

Fix
   The model's comparator decides on a first-order lag of FB - VREF whose
   time constant is the preamplifier's settling from its block bench, and
   the pump delivers the dip and the packet with the timing of the pump
   bench. Model bench at slow_cold (schematic pump, extracted comparator
   and divider): 18.5 against 18.1 mV, five against three back-to-back
   toggles, mean within 0.06 %.

8.2 A deck check that took a requested stop for an error
--------------------------------------------------------

Seen
   The model bench stopped on the offset deck, whose log carried
   "doAnalyses: pause requested".

Cause
   The offset deck stops its search transient with ``stop when`` once
   PUMP has fallen, and ngspice logs that pause with the same doAnalyses
   prefix as an aborted analysis, which the first check searched for.

Fix
   The bench treats only an aborted simulation, a time step too small, an
   error line, a non-zero exit and a missing record as a failed deck.
