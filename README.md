# tobdoublerail

tobdoublerail is a regulated 5.5 V transmit rail for ultrasound pulsers, built on SKY130 from the 1.8 V core supply. Two cascaded cross-coupled voltage doublers raise VDD to about 6.3 V open loop at 10 uA. A booster on the first stage's output lifts the second stage's plate and gate phases to that rail, and a level-up stage in each doubler holds its PMOS transfer gates at the stage output. The NMOS switches are cross-coupled and their gates are restored to a divided DC level. A resistively loaded preamplifier and a StrongARM latch compare a 2/11 copy of the output with the 1.000 V reference at each clock edge and let the pump move one packet only while the output is low.

The circuit is hand-written SPICE on the SKY130 PDK under `$PDK_ROOT`, one block a file in `cells/`. The comparator and the feedback divider are drawn by Magic scripts in `layout/` from the PDK's device generators, and every whole-circuit figure simulates their extracted netlists (capacitance only). The clock generator, booster and doubler stages are simulated as schematics with estimated wire and bottom-plate loads.

## 1. Block diagram

```
 CLK ──┐  EN ──┐                                         VREF (1.000 V)
       v       v                                           │
   ┌──────────────┐   STROBE (each CLK edge)   ┌────────────┐ INN
   │    clkgen    │───────────────────────────>│ comparator │<─┘
   │ toggle, four │<───────────────────────────│ preamp + SA│<── FB ────┐
   │  phases      │          PUMP              └────────────┘           │
   └┬──────────┬──┘                                              ┌─────┴────┐
    │CKA1/CKB1 │PA/PB, GA/GB (0..VDD)                            │ divider  │ 9:2
    │GA1/GB1   v                                                 └─────┬────┘
    │     ┌─────────┐  CKA2/CKB2, GA2/GB2 (0..V1)  ┌──────────┐        │
    │     │ booster │─────────────────────────────>│ doubler  │  VOUT  │
    v     │ (on V1) │                              │ stage 2  │────────┴──> VOUT
 ┌──────────┐└───^────┘                              └────^─────┘   100 pF, 0..10 uA
 │ doubler  │    │                                      │
 │ stage 1  │────┴──────────── V1 (about 3.1 V) ────────┘
 └────^─────┘
      VDD
```

## 2. Results

The table lists the figures of the first cut against the specification. Every figure is from the schematic, at the corner named, from the sign-off run of this release (`signoff run signoff/tobdoublerail.toml`, run by `.ci/run` on a clean clone on 2026-12-20, verdict SIGNOFF OPEN). Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -20 C, resistors high, MIM low) and fast_hot (ff, 1.9 V, 85 C, resistors low, MIM high).

| Figure | Specification | tt | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Output, 10 uA, nominal devices (V) | 5.335 to 5.665 | 5.507 | 5.502 | 5.513 | regulation | met |
| Output, 0 and 10 uA, 8 mismatch samples (V) | 5.335 to 5.665 | 5.497 to 5.599 | 5.492 to 5.552 | 5.502 to 5.545 | regulation | met |
| Ripple, 10 uA (mV peak to peak) | 80 or less | 25.7 | 27.2 | 39.6 | regulation | met on the schematic, layout not drawn |
| Comparator offset sigma, 30 samples (mV) | 4 or less | 2.29 | 2.22 | 2.21 | offset | met on the schematic, layout not drawn |
| Comparator decision delay at the trip point, worst of 30 samples (ns) | | 0.98 | 2.01 | 0.64 | offset | printed |
| Start-up, EN to 2 % band, 10 uA (us) | 10 or less | 7.77 | 7.99 | 7.62 | startup | met |
| Largest gate stress of a 5 V device (V) | 5.5 or less | 4.80 | 4.58 | 3.69 | startup, 0 and 10 uA | met |
| Largest drain stress of a 5 V device (V) | 10.5 or less | 4.30 | 4.38 | 3.62 | startup, 0 and 10 uA | met |
| Highest comparator input (V) | 1.98 or less | 1.03 | 1.01 | 1.04 | startup, 0 and 10 uA | met |
| No-load supply current (uA) | 100 or less | 48.0 | 51.5 | 79.5 | regulation | met (row at tt) |
| Supply current at 10 uA (uA) | | 117.6 | 140.8 | 143.6 | regulation | printed |
| Efficiency at 10 uA (%) | 35 or more (stretch) | 26.0 | 23.0 | 20.2 | regulation | missed (stretch) |
| Load step 0 to 10 uA and back, lowest and highest (V) | 5.335 to 5.665 | 5.491, 5.533 | 5.490, 5.523 | 5.493, 5.526 | loadstep | met |
| V1 in regulation, 10 uA (V) | | 3.11 | 3.01 | 3.21 | regulation | printed |
| Output step per toggle, 10 uA (mV) | | 21.0 | 11.0 | 32.3 | regulation | printed |
| Switch junction forward bias, start-up (V) | 0.4 or less (own row) | 1.50 | 1.45 | 1.65 | startup | missed |
| Switch junction forward bias, EN restart from 3 V (V) | 0.4 or less (own row) | 1.32 | 1.38 | 1.45 | restart | missed |
| Reverse charge per toggle, stage 2 (%) | 5 or less (own row) | 3.7 | 9.4 | 1.6 | doubler | missed at slow_cold |
| Model against transistors, mean and ripple | 1 % and 25 % | | | | model | not built |

Rows not met stand in `signoff/pending` with their reasons, and CI prints that list. The start-up bench is allowed 90 minutes a run and the restart bench 60, because the slow_cold start-up ran past the default 30-minute limit in an earlier sign-off run with every core busy; in this run it took 23 minutes.

One failure is outside every row and must be read with the table: after a start-up without load at slow_cold, the output overshot to 5.80 V and then fell to 5.25 V and stayed there with FB below VREF (startup bench, slow_cold, no load). The pump had lost the phase of a level-up stage. `doc/failures.rst` describes it, and the pending list carries it.

## 3. Ports

The top cell `tobdoublerail` (`cells/tobdoublerail.spice`) has these ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | core supply |
| VSS | supply | 0 V | ground and substrate |
| CLK | input | 0 to VDD, 20 MHz | pump and comparator clock |
| EN | input | 0 to VDD | high runs the pump, low holds the phase |
| VREF | input | 1.000 V | reference, driven through a source impedance |
| VOUT | output | 5.5 V | regulated rail, 100 pF external, 0 to 10 uA |

## 4. Blocks

Each leaf block is one file in `cells/`, listed here with its ports.

| Cell | Devices | Ports | Function |
|---|---|---|---|
| clkgen | nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1 | CLK EN PUMP STROBE CKA1 CKB1 GA1 GB1 PA PB GA GB VDD VSS | strobe at each CLK edge, enable synchroniser, phase flop toggled by PUMP, four-phase taps, stage-1 plate drivers |
| booster | nfet_g5v0d10v5, pfet_g5v0d10v5 | PA PB GA GB CKA2 CKB2 GA2 GB2 VHI VDD VSS | four equal lifts from 0..VDD to 0..VHI with break-before-make outputs |
| doubler | nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 | VIN VOUT VLO VNH CKA CKB GA GB VPHASE VDRIVE VSS | cross-coupled NMOS restored to VNH in selected p-wells, PMOS transfer gates from level-up latches between VLO and VOUT with pull-downs from the gate phases, switched n-wells |
| divider | res_high_po, cap_mim_m3_1 | TOP FB VSS | 9 + 2 identical units with end dummies, every tap balanced by a MIM to TOP, eleven equal FB plates |
| comparator | nfet_01v8, pfet_01v8, res_high_po | INP INN STROBE PUMP VDD VSS | resistively loaded preamplifier, StrongARM latch, SR latch, PUMP = 1 while INP < INN |

The booster takes VDD as well as its own rail, because each lift makes the complement of its input phase in the VDD domain for its cross-coupled shifter.

## 5. Use

The main job runs the whole rail at the typical corner with nominal devices, once with 10 uA and once without load, and prints VOUT (`vout_v`), ripple (`ripple_mv`) and supply current (`idd_ua`) with the other regulation figures. It exits 0 when the rail regulates. `make test` runs the tests of the measurement code and the cells, which `.ci/run` also calls.

```
make regulation
make test
```

`make layout` draws the comparator and divider into `build/layout/`. `make bench BENCH=startup CORNER=slow_cold` runs any other bench at one corner, `make crossings` runs the block benches once at the crossings of the specification's ranges, `make plots` redraws the layout pictures in `doc/plots/`, and `make signoff` runs the whole sign-off of the rail.

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Magic, Netgen, KLayout, Tcl and make. `signoff run` on each configuration in `signoff/` judges every row of the specification at every corner, and for the drawn cells also DRC, LVS and extraction. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list.

## 6. Files

| Path | Contents |
|---|---|
| `cells/` | one block a file: clkgen, booster, doubler, divider, comparator and the top cell |
| `layout/` | Magic scripts that draw the comparator and the divider |
| `benches/` | ngspice decks: regulation, startup, restart, loadstep, offset, doubler, stage1, divider, clkgen, with the shared rail stimulus and rest state |
| `meas/` | Tcl measurements run as bench post scripts, the stress probe table and its include generator |
| `tests/` | tcltest files, `tests/cases/` with the known-answer records and their generator |
| `signoff/` | the configurations of the rail, the comparator and the divider, the locked limits copy, the planted layout fault, the crossings configuration and the pending list |
| `doc/` | design review record, design failures and the layout pictures with their generator |
