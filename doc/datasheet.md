# tobdoublerail datasheet

tobdoublerail is a regulated 5.5 V supply for the pMUT pulsers of a wearable ultrasound patch on SKY130. It runs from the 1.8 V core supply and a 20 MHz clock, and holds 100 pF at 5.5 V with up to 10 uA of load. Two cross-coupled voltage doublers in cascade raise VDD to about 6.3 V open loop at 10 uA. A booster on the first stage's output lifts the plate and gate phases of the second stage to that rail, and a level-up stage in each doubler drives its PMOS transfer gates from the stage output. A preamplifier and a StrongARM latch compare 2/11 of the output with the 1.000 V reference at every clock edge, and the pump moves one charge packet only when the output is low.

The IP is delivered as hand-written SPICE, one block a cell. The comparator and the feedback divider are drawn from the PDK's device generators and every whole-rail figure below simulates their extracted layouts. The clock generator, booster and doubler stages exist as schematics with estimated wire and bottom-plate loads.

## 1. Block diagram

The clock generator turns each CLK edge into a comparator strobe. When the comparator asserts PUMP, the generator toggles the pump phase and steps both doublers through a four-phase sequence: the conducting PMOS transfer switch opens, its bottom plate falls, the other bottom plate rises, and the other PMOS closes. A skipped edge leaves the phase where it is, so every pump state is also a rest state.

```
 CLK ──┐   EN ──┐                                        VREF (1.000 V)
       v        v                                          │ INN
   ┌───────────────┐     STROBE, each CLK edge     ┌────────────┐
   │    clkgen     │──────────────────────────────>│ comparator │
   │ toggle, four  │<──────────────────────────────│ preamp, SA │<── FB ──┐
   │ phases        │             PUMP              └────────────┘         │
   └──┬─────────┬──┘                                                ┌─────┴─────┐
      │         │ PA/PB, GA/GB (0..VDD)                             │  divider  │ 2/11
      │         v                                                   └─────┬─────┘
      │    ┌─────────┐   CKA2/CKB2, GA2/GB2 (0..V1)   ┌──────────┐        │
      │    │ booster │───────────────────────────────>│ doubler  │  VOUT  │
      │    │  on V1  │                                │ stage 2  │────────┴──> VOUT
      │    └────^────┘                                └────^─────┘   100 pF, 0..10 uA
      │ CKA1/CKB1, GA1/GB1                                 │
      v         │                                          │
 ┌──────────┐   │                                          │
 │ doubler  │───┴──────────── V1, about 3.1 V ─────────────┘
 │ stage 1  │
 └────^─────┘
      VDD
```

The blocks are listed below with their devices.

| Block | Devices | Function |
|---|---|---|
| clkgen | nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1 | strobe at each CLK edge, enable synchroniser, phase flop toggled by PUMP, four-phase sequencer, stage-1 plate drivers |
| booster | nfet_g5v0d10v5, pfet_g5v0d10v5 | four lifts from 0..VDD to 0..V1 with break-before-make outputs |
| doubler (two instances) | nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 | cross-coupled NMOS restored to a divided DC level, PMOS transfer gates from level-up latches, switched wells, 16 pF (stage 1) and 4 pF (stage 2) flying capacitors |
| divider | res_high_po, cap_mim_m3_1 | 9 + 2 identical 311 kOhm units with end dummies, every tap balanced by a MIM to the top |
| comparator | nfet_01v8, pfet_01v8, res_high_po | resistively loaded preamplifier (gain about 11), StrongARM latch, SR latch |

## 2. Pins

The top cell is `tobdoublerail` with the pins below.

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | core supply |
| VSS | supply | 0 V | ground and substrate |
| CLK | input | 0 to VDD | pump and comparator clock, 20 MHz, both edges used |
| EN | input | 0 to VDD | high runs the pump, low holds the pump phase |
| VREF | input | 1.000 V | comparator reference, driven through a source impedance |
| VOUT | output | 5.5 V | regulated rail, needs the external 100 pF |

## 3. Operating conditions

Every figure in this datasheet was simulated within the conditions below. Nothing outside them has been run.

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply VDD | 1.7 | 1.8 | 1.9 | V | |
| Temperature | -20 | 27 | 85 | C | |
| CLK frequency | | 20 | | MHz | 0.5 ns edges through 100 Ohm, 50 % duty cycle |
| VREF | | 1.000 | | V | through 10 kOhm, 1 pF at the pin |
| EN | 0 | | VDD | V | through 1 kOhm, 1 ns edge |
| Load capacitance on VOUT | | 100 | | pF | |
| Load current from VOUT | 0 | | 10 | uA | |

The three corners are tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -20 C, resistors high, MIM low) and fast_hot (ff, 1.9 V, 85 C, resistors low, MIM high). The slow corner pairs the weakest pump with the least comparator headroom, and the fast corner gives the largest packets and the most device stress.

## 4. Electrical characteristics

The table gives the figures of the CI run of this release (`.ci/run` on a clean clone of 5144c3e with an empty HOME, 2026-12-22), named "CI 5144c3e" below. Min and max are taken over the three corners and, where the condition says so, over the mismatch samples. Typ is the figure at tt, with nominal devices and 10 uA where the bench has a load. In the netlist column "rail" means the clock generator, booster and doublers as schematics with the comparator and divider as extracted layouts (capacitance only), and "extracted" means the extracted layout alone.

| Parameter | Condition | Min | Typ | Max | Unit | Specification | Bench | Run | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| Output voltage | 10 uA, nominal devices | 5.501 | 5.506 | 5.513 | V | 5.335 to 5.665 | regulation | CI 5144c3e | rail |
| Output voltage | 0 and 10 uA, nominal and 8 mismatch samples | 5.490 | 5.506 | 5.534 | V | 5.335 to 5.665 | regulation | CI 5144c3e | rail |
| Output ripple, peak to peak | 10 uA, nominal devices | 14.7 | 23.7 | 35.0 | mV | 80 or less | regulation | CI 5144c3e | rail |
| Output ripple, peak to peak | 10 uA, 8 mismatch samples | 12.6 | 23.7 | 34.7 | mV | | regulation | CI 5144c3e | rail |
| Output step per toggle | 10 uA, nominal devices | 7.2 | 16.9 | 27.8 | mV | | regulation | CI 5144c3e | rail |
| V1 in regulation | 10 uA, nominal devices | 3.01 | 3.11 | 3.21 | V | | regulation | CI 5144c3e | rail |
| Lowest output through a load step | 0 to 10 uA and back | 5.491 | 5.491 | 5.491 | V | 5.335 or more | loadstep | CI 5144c3e | rail |
| Highest output through a load step | 0 to 10 uA and back | 5.508 | 5.517 | 5.527 | V | 5.665 or less | loadstep | CI 5144c3e | rail |
| Start-up time, EN to 2 % of final | 10 uA, 100 pF, from 0 V | 2.00 | 2.72 | 4.00 | us | 10 or less | startup | CI 5144c3e | rail |
| Comparator offset sigma | 30 mismatch samples a corner, 1.0 V common mode | 2.10 | 2.13 | 2.13 | mV | 4 or less | offset | CI 5144c3e | extracted |
| Comparator decision delay at the trip point | worst of 30 samples | 1.96 | 3.00 | 5.55 | ns | | offset | CI 5144c3e | extracted |
| Preamplifier settling to 63 % | 2 mV step on FB | 0.83 | 0.92 | 1.01 | ns | | blocks | CI 5144c3e (slow_cold), model bench (tt), make model-records (fast_hot) | extracted |
| FB error against 2/11 of TOP | divider bench, after a start-up staircase | 0.079 | 0.084 | 0.089 | % | 0.5 or less | divider | CI 5144c3e | extracted |
| Reverse charge per toggle, stage-2 switches | 10 uA | 0.98 | 1.71 | 3.80 | % of the packet | 5 or less | doubler | CI 5144c3e | schematic |
| Stage-2 transfer end after its CLK edge | 10 uA | 20.7 | 20.7 | 22.6 | ns | before the next strobe at 25 | doubler | CI 5144c3e | schematic |
| Toggles without a pump request | every regulation record | 0 | 0 | 0 | | none | regulation | CI 5144c3e | rail |
| Toggles on consecutive decisions | 10 uA, nominal devices | 0 | 0 | 0 | | none | regulation | CI 5144c3e | rail |
| Toggles on consecutive decisions | all 18 regulation records a corner | 0 | 0 | 0 | | | regulation | CI 5144c3e | rail |
| Toggles on a decision after the capture edge | all 18 regulation records a corner | 0 | 0 | 1 | | | regulation | CI 5144c3e | rail |

A mismatch sample is measured over a 1 us window at 10 uA and over 3 us without load, and a nominal record over 2 us and 4 us. The late decision is mismatch sample 2 at slow_cold with 10 uA, whose PUMP fell 0.41 ns before the capture edge, so that the phase took the previous decision (design failures record, note 6.8). It can add one packet, and every row is still met in that record. The preamplifier settles in about 1 ns, so each decision sees the whole packet of the toggle before it, and no record toggles on consecutive decisions.

## 5. Typical characteristics

The plots below were drawn by `make datasheet`, which runs each bench through `signoff sim` as the sign-off would and draws every plot with `doc/plots/datasheet.tcl` (one procedure a plot, named in each caption) through gnuplot. Every figure was made by one run of that target on 2026-12-22 (31 minutes on eight cores), from the cells of this release, and Figures 8 to 10 in section 10 come from the model bench and `make model-records` of the same run. Every whole-rail record uses the rail netlist of section 4 and nominal devices. The figures in the plots' keys agree with those of the run CI 5144c3e to the digits shown.

![Start-up from EN at three corners](plots/startup.png)

Figure 1. Start-up from 0 V at tt, slow_cold and fast_hot with 10 uA and 100 pF, EN rising at 0.5 us. The dashed lines are the specification's band of 5.335 to 5.665 V. Drawn by `plot_startup` from the startup records.

![Load step at tt](plots/loadstep.png)

Figure 2. Output at tt through a load step from 0 to 10 uA at 1.5 us and back at 3.5 us, from the first microsecond on, over which the start state settles. Drawn by `plot_loadstep` from the loadstep record.

![Ripple in regulation at tt](plots/ripple.png)

Figure 3. Output ripple in regulation at tt with 10 uA, 400 ns of the record. Each edge of the stage-1 plate phase PA is one toggle, captured shortly after the CLK edge whose decision raised PUMP. Drawn by `plot_ripple` from the regulation record.

![Output against supply and temperature at tt](plots/supply.png)

Figure 4. Mean output at 10 uA against VDD at 27 C and against temperature at 1.8 V, typical process, with bars from the lowest to the highest output after the first microsecond. Drawn by `plot_supply` from the regulation records.

![Comparator offset at three corners](plots/offset.png)

Figure 5. Input-referred offset of the extracted comparator, 30 mismatch samples at each corner, in 1 mV bins. Drawn by `plot_offset` from the offset records, with the sigma of each corner from the row offset_sigma of the same run.

## 6. Start-up and device stress

The table gives the figures of a start-up from 0 V, the worst of 0 and 10 uA, and of an enable restart at 10 uA after a short pause (VOUT at 5.4 V), a long one (3.0 V) and from the rail decayed for 2 ms with EN low. Each restart starts from the state that a pause record of the rail holds at that point (`make pause`, section 11). Each stress figure is the worst over every 5 V device. All figures come from the run CI 5144c3e on the rail netlist.

| Figure | tt | slow_cold | fast_hot | Unit | Specification | Bench | Status |
|---|---|---|---|---|---|---|---|
| Largest gate stress of a 5 V device, start-up | 3.50 | 3.59 | 3.55 | V | 5.5 or less | startup | met |
| Largest drain stress of a 5 V device, start-up | 4.18 | 4.16 | 4.25 | V | 10.5 or less | startup | met |
| Highest comparator input, start-up | 1.003 | 1.001 | 1.005 | V | 1.98 or less | startup | met |
| Peak output after enable | 5.523 | 5.511 | 5.531 | V | 5.665 or less | startup | met |
| Final mean output, last 2 us of 8 | 5.509 to 5.512 | 5.502 to 5.506 | 5.515 to 5.518 | V | 5.335 to 5.665 | startup | met |
| Largest gate stress, restart from 5.4 V, 3.0 V and the decayed rail | 3.49, 3.49, 3.54 | 3.60, 3.60, 3.60 | 3.55, 3.55, 3.79 | V | 5.5 or less | restart | met |
| Restart time, EN to 2 % of final, same three cases | 0.10, 1.62, 2.67 | 0.17, 2.55, 3.92 | 0.07, 1.20, 1.97 | us | | restart | printed |
| Switch junction forward bias, start-up | 1.23 | 1.25 | 1.16 | V | 0.4 or less | startup | missed |
| Switch junction forward bias, restart, same three cases | 0.33, 0.82, 1.22 | 0.28, 0.86, 1.26 | 0.43, 0.77, 1.17 | V | 0.4 or less | restart | missed |

The junction rows are missed. Early in a start-up, after a long pause and from the decayed rail, V1 lies above VOUT, so the stage-2 level-up latch and its drivers, which run between VLO = V1 and VDRIVE = VOUT, have inverted rails and their nodes forward-bias the drains in the VOUT n-well and the V1 p-well. A start-up record with every switch well saved shows further causes: the latch nodes pass their rails by 0.8 V while the latch span VOUT - V1 is below the kick of about 0.55 V1, and the other stage-2 switch junctions read 0.57 to 0.71 V while VOUT lags V1, with stage-1 switches at 0.59 to 0.64 V just after enable. The design failures record (note 4.1) gives ten attempts and the changes that its analysis names next.

## 7. Crossings

Each block's shortest bench ran once at the crossings of the specification's ranges, outside CI, with `make crossings` on 2026-12-21, with the cells of this release but for the comparator. The crossings are fast_hot_low (ff, 1.7 V, 85 C), slow_hot_low (ss, 1.7 V, 85 C), slow_passives_fast (ss, 1.7 V, -20 C, resistors low, MIM high) and fast_passives_slow (ff, 1.9 V, 85 C, resistors high, MIM low). The blocks were simulated as schematics with nominal devices, and the offset with 30 mismatch samples. The table gives the range over the four crossings, as recorded in the design review record (section 3).

| Figure | Bench | Limit | Range over the crossings |
|---|---|---|---|
| Toggle capture after a CLK edge (ns) | clkgen | 7 to 10 | 7.48 to 8.52 |
| Four-phase step spacing (ns) | clkgen | 1 to 2 | 1.14 to 1.82 |
| Reverse charge through a stage-2 switch (%) | doubler | 5 or less | 1.20 to 3.26 |
| Stage-2 transfer end after its CLK edge (ns) | doubler | 25 or less | 19.1 to 24.5 (24.5 at slow_hot_low) |
| Stage-1 level-up flips missed, V1 at 1.7 to 3.8 V | stage1 | 0 | 0 |
| Stage-1 PMOS opened ahead of its plate fall (ns) | stage1 | 0 or more | 0.16 to 0.57 |
| FB error against 2/11 of TOP (%) | divider | 0.5 or less | 0.061 to 0.192 |
| Comparator offset sigma, 30 samples (mV) | offset | 4 or less | 2.19 to 2.27 |

Every row was met. With the preamplifier of this release the offset ran again at the four crossings (2.12 to 2.18 mV) and the divider (0.101 to 0.212 %), both extracted, and the regulation record at 10 uA ran at the two slow crossings on the extracted comparator and divider: 5.5017 V and 16.3 mV at slow_hot_low and 5.5035 V and 19.6 mV at slow_passives_fast, with no toggle on consecutive decisions (runs of the crossings configuration on 2026-12-22, outside CI). The other block rows were not rerun, because their cells did not change.

## 8. Supply current and efficiency

The table gives the current from VDD of the whole rail with nominal devices, averaged over whole toggle intervals of the regulation record, from the run CI 5144c3e on the rail netlist. Efficiency is the output power at 10 uA over the power taken from VDD.

| Figure | tt | slow_cold | fast_hot | Unit | Specification | Bench | Status |
|---|---|---|---|---|---|---|---|
| Supply current, no load | 75.9 | 72.0 | 112.2 | uA | 100 or less at tt | regulation | met |
| Supply current, 10 uA | 164.8 | 209.7 | 187.5 | uA | | regulation | printed |
| Efficiency, 10 uA | 18.6 | 15.4 | 15.5 | % | 35 or more at tt (stretch) | regulation | missed |

The overhead lies mainly in the clock generator's strobe, the booster's switching and the preamplifier's tail of about 35 uA at tt, which settles the preamplifier within the decision interval. The efficiency row is a stretch row and gates nothing.

## 9. Area

The comparator and divider are drawn, and their areas are the figures comparator.area_um2 and divider.area_um2 that signoff's LVS check reported in the run CI 5144c3e. The other blocks are not drawn. Their areas are estimates from the cell netlists, printed by `tclsh doc/area.tcl comparator=2880 divider=36840` from the netlists of this release. The script sums the device area of every instance below the top cell (gate, source and drain of each MOSFET, the body of each poly resistor, the plate of each MIM) and divides it by a fill factor of 0.30. The drawn divider covers 0.36 of its box with devices and the drawn comparator 0.06. The value 0.30 is taken near the divider's figure, because MIM plates, which pack more densely than small transistors, make up four fifths of the undrawn device area. The estimate places no MIM over active devices.

| Block | Device area (um²) | Drawn (um²) | Fill | Area (um²) | Source |
|---|---|---|---|---|---|
| clkgen | 1,695 | | 0.30 | 5,649 | estimate |
| doubler, stage 1 | 17,035 | | 0.30 | 56,784 | estimate |
| booster | 529 | | 0.30 | 1,763 | estimate |
| doubler, stage 2 | 4,942 | | 0.30 | 16,474 | estimate |
| top-level passives (V1 reservoir, NMOS gate levels) | 4,576 | | 0.30 | 15,252 | estimate |
| divider | 13,357 | 36,840 | 0.36 | 36,840 | drawn |
| comparator | 183 | 2,880 | 0.06 | 2,880 | drawn |
| Whole rail | 42,316 | | 0.31 | 135,642 | estimate |

The stage-1 flying capacitors, two MIM plates 89.3 um square, are the largest part of the rail. The drawn cells are shown below. Both pictures are rendered from build/layout by `doc/plots/layout.py` through `make plots`, which `make datasheet` calls.

![Comparator layout](plots/comparator_layout.png)

Figure 6. Comparator layout. From the bottom, the rows hold the load and tail resistors (two units a load and two in the tail, with end dummies), the common-centroid input quad, and the NMOS and PMOS logic of the StrongARM and SR latch.

![Divider layout](plots/divider_layout.png)

Figure 7. Divider layout, with the interdigitated resistor field of 13 units on the left and the FB and compensation plates on the right.

## 10. Real-number model

The real-number model `model/tobdoublerail.sv` runs records too long for the transistor benches. It models the pump as an open-loop level Voc behind a pump capacitance Cp (Rout = 1/(2 f Cp)), delivering Cp (Voc - VOUT) per toggle into the load capacitance, after a dip that the level-up stages draw from VOUT ahead of the transfer. The divider is its ratio, and the comparator decides at each strobe on a first-order lag of FB - VREF against its offset, with the preamplifier's settling as the lag. The clock generator samples EN and toggles the phase on PUMP at its capture edge, as the cell does. The lag and the packet timing matter at slow_cold, where the packet lands 18 to 23 ns after its edge. With the preamplifier of the previous release (4.55 ns to 63 %) the decision after a toggle taken low saw only part of the packet there, and the model showed the back-to-back pairs that the transistors showed; with this release's 1.01 ns neither shows any.

Every parameter comes from block benches run at the same corner through the sign-off's netlists (schematic pump, extracted comparator and divider), listed in the README's model section. The table gives them from the run CI 5144c3e for tt and slow_cold, and from the blocks bench of `make model-records` (2026-12-22) for fast_hot.

| Parameter | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| Open-loop level Voc | 6.328 | 5.931 | 6.692 | V |
| Pump capacitance Cp | 2.357 | 2.139 | 2.611 | pF |
| Output resistance Rout | 10.63 | 11.69 | 9.58 | kOhm |
| Dip ahead of the transfer | 0.418 | 0.349 | 0.448 | pC |
| Transfer time constant | 1.83 | 1.46 | 2.16 | ns |
| Preamplifier settling, 63 % | 0.92 | 1.01 | 0.83 | ns |
| Comparator offset, nominal devices | -0.16 | 0.02 | -0.28 | mV |
| Decision delay at the trip point | 2.18 | 3.12 | 1.67 | ns |

Voc and Rout describe a straight line through the pump's charge per toggle at 5.3 and 5.7 V, so they hold near regulation. The row pump_rout holds Rout at slow_cold to 33 kOhm, the budget that keeps start-up within 7 us there.

The table below compares the model with the transistor record of the same start (the regulation deck at 10 uA from 5.3 V, run to 5 us) over the window from 1 to 5 us, from the run CI 5144c3e.

| Figure | tt, transistors | tt, model | slow_cold, transistors | slow_cold, model | Specification |
|---|---|---|---|---|---|
| Mean output (V) | 5.5060 | 5.5048 | 5.5009 | 5.5005 | |
| Mean error (%) | | 0.021 | | 0.007 | 1 or less |
| Ripple, peak to peak (mV) | 23.8 | 24.7 | 15.0 | 14.3 | |
| Ripple error (%) | | 4.0 | | 4.2 | 25 or less |
| Back-to-back toggles in the window | 0 | 0 | 0 | 0 | |
| Start-up, EN to the 2 % band (us) | 2.72 | 2.22 | 4.00 | 3.19 | 10 or less |

The transistor start-up figures are those of the start-up bench in section 4. The model's start-up uses the pump's line from 0 V, where the real pump also has to lift V1, so it reads 0.5 to 0.8 us short.

![Model against transistors](plots/model.png)

Figure 8. Output of the transistor record and of the model from the same start, 2 to 3 us, at tt and slow_cold with 10 uA. Drawn by `plot_model` from the model bench's records.

The long records run the model for 1.1 ms from 0 V with EN at 1 us, a load that steps between 0 and 10 uA, and bursts of 10 uA for 2 us every 20 us. `make model-records` writes their figures to `doc/model_records.md` with the date of its run (2026-12-22 for this release), and every record at every corner stayed within 5.335 to 5.665 V. The table gives the extremes from 100 us on.

| Record | Corner | Lowest (V) | Highest (V) | Peak to peak (mV) |
|---|---|---|---|---|
| load step | tt | 5.4903 | 5.5176 | 27.3 |
| load step | slow_cold | 5.4917 | 5.5086 | 16.9 |
| load step | fast_hot | 5.4893 | 5.5281 | 38.8 |
| bursts | tt | 5.4902 | 5.5176 | 27.4 |
| bursts | slow_cold | 5.4916 | 5.5086 | 17.0 |
| bursts | fast_hot | 5.4893 | 5.5281 | 38.8 |

![Model load-step record](plots/model_loadstep.png)

Figure 9. Lowest and highest model output in each microsecond of the load-step record at the three corners, with 10 uA from 200 to 500 us, 700 to 900 us and 1000 to 1001 us. Drawn by `plot_records` from the records of `make model-records`.

![Model burst record](plots/model_burst.png)

Figure 10. The same for 100 us of the burst record, bursts of 10 uA for 2 us every 20 us. Drawn by `plot_records`.

## 11. Application notes

**Load capacitor.** VOUT must carry the external 100 pF. Each toggle moves one packet of about Cp (Voc - VOUT) onto it, with Cp of 2.1 to 2.6 pF (section 10), so the step per toggle and the ripple scale with the inverse of the load capacitance, and a larger capacitor lengthens start-up roughly in proportion. Every figure above was simulated with 100 pF, and no other value has been run.

**Reference.** VREF drives a gate of the comparator's input pair directly, and each strobe kicks some charge back onto it through the preamplifier. The benches drive VREF through 10 kOhm with 1 pF at the pin, and the offset and output figures include that kickback. A source with a higher impedance or no capacitance at the pin will move the trip point, and has not been simulated. An error of the reference appears 5.5 times larger at VOUT.

**Clock.** Both CLK edges strobe the comparator, so the pump decides at 40 MHz from a 20 MHz clock. The stage-2 transfer started by one edge must end before the next, 25 ns later. Sections 4 and 7 give its end at the corners and at the crossings, with the least margin at slow_hot_low, so the clock frequency must not rise above 20 MHz and the duty cycle must stay near 50 %. The benches drive CLK with 0.5 ns edges through 100 Ohm.

**Enable.** EN is synchronised on the rising CLK edge. With EN low the pump phase is held, and VOUT decays through the divider (1.6 uA at 5.5 V), the string that sets the stage-2 NMOS gate level (0.5 uA) and the load. V1 falls with VOUT, toward (VOUT + 5 VDD)/6, and the rail decayed without load holds VOUT about 0.95 V under V1 (0.66 against 1.61 V at tt after 2 ms). Without load VOUT reaches 5.4 V about 5 us after EN falls and 3.0 V after about 170 us (pause records at tt, `make pause`, 2026-12-22). Section 6 lists the stress of a restart from these states.

**Supply.** The benches drive VDD from an ideal source, and the current that the pump draws at each toggle has not been simulated through a supply network.

## 12. Limits of this release

The items below are open in this release and stand in the project's pending list, which CI prints after every run.

| Item | State |
|---|---|
| Switch junction forward bias at start-up and restart | missed (section 6); the stage-2 latch rails invert while V1 lies above VOUT, the latch span is below its kick early in a start-up, and other switch wells lag their nodes while VOUT lags V1 |
| Static current of the stage-2 level-up latch | missed: 2.18 uA at tt with latch B midway at a span of 1.0 V, and 46.6 uA at fast_hot from V1 into VOUT on the inverted rails (levelup bench, schematic, CI 5144c3e) |
| Efficiency at 10 uA, stretch row | missed (section 8) |

The clock generator, booster and doublers have no layout. Their figures rest on schematics with estimated wire and bottom-plate loads, and their area in section 9 is an estimate. Noise has not been analysed, because ngspice's devices are silent in transient and it has no periodic noise analysis. The stage-1 NMOS switches have less overdrive at slow_cold in regulation than the 1 V aim of the design review record (section 1, R4), though every regulation row is met there. A third doubler stage for a higher pulser rail is later work.
