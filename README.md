# tobdoublerail

tobdoublerail is a regulated 5.5 V transmit rail for ultrasound pulsers, built on SKY130 from the 1.8 V core supply. Two cascaded cross-coupled voltage doublers raise VDD to about 6.3 V open loop at 10 uA. A booster on the first stage's output lifts the second stage's plate and gate phases to that rail, and a level-up stage in each doubler holds its PMOS transfer gates at the stage output. The NMOS switches are cross-coupled and their gates are restored to a divided DC level. A resistively loaded preamplifier and a StrongARM latch compare a 2/11 copy of the output with the 1.000 V reference at each clock edge and let the pump move one packet only while the output is low.

The circuit is hand-written SPICE on the SKY130 PDK under `$PDK_ROOT`, one block a file in `cells/`. The comparator and the feedback divider are drawn by Magic scripts in `layout/` from the PDK's device generators, and every whole-circuit figure simulates their extracted netlists (capacitance only). The clock generator, booster and doubler stages are simulated as schematics with estimated wire and bottom-plate loads.

## 1. Block diagram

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

## 2. Results

The table lists the figures of this release against the specification. Each comes from the CI run of this release (`.ci/run` on a clean clone of 5144c3e with an empty HOME, 2026-12-22, 28.4 minutes on eight cores and 206 CPU minutes, verdicts SIGNOFF PASS for the comparator and the divider and SIGNOFF OPEN for the rail). Whole-rail figures simulate the clock generator, booster and doubler stages as schematics and the comparator and divider as extracted layouts (capacitance only); the comparator and divider rows of their own configurations are on the extracted layout alone; model figures come from the real-number model with the parameters of its block benches at the same corner. Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -20 C, resistors high, MIM low) and fast_hot (ff, 1.9 V, 85 C, resistors low, MIM high). Ranges cover both loads and the 8 mismatch samples where the row has them. At 10 uA a mismatch sample is measured over a 1 us window and the nominal record over 2 us; without load a mismatch sample is measured over 3 us and the nominal record over 4 us.

| Figure | Specification | tt | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Output, 10 uA, nominal devices (V) | 5.335 to 5.665 | 5.506 | 5.501 | 5.513 | regulation | met |
| Output, 0 and 10 uA, nominal and 8 mismatch samples (V) | 5.335 to 5.665 | 5.495 to 5.529 | 5.490 to 5.524 | 5.500 to 5.534 | regulation | met |
| Ripple, 10 uA, nominal (mV peak to peak) | 80 or less | 23.7 | 14.7 | 35.0 | regulation | met, extracted comparator and divider |
| Ripple, 10 uA, 8 samples (mV) | | 23.0 to 23.9 | 12.6 to 14.8 | 32.1 to 34.7 | regulation | printed |
| Toggles in the window, every regulation record | 2 or more (own row) | 3 to 12 | 6 to 26 | 2 to 8 | regulation | met |
| Toggles on consecutive decisions, 10 uA, nominal | 0 (own row) | 0 | 0 | 0 | regulation | met |
| Toggles on consecutive decisions, all 18 records | | 0 | 0 | 0 | regulation | printed |
| Toggles without a pump request at their capture edge, every regulation record | none | 0 | 0 | 0 | regulation | met (the record fails otherwise) |
| Toggles on a decision later than the capture edge, all 18 records | | 0 | 1 (sample 2 at 10 uA) | 0 | regulation | printed |
| Comparator offset sigma, 30 samples (mV) | 4 or less | 2.13 | 2.13 | 2.10 | offset | met, extracted comparator |
| Comparator decision delay at the trip point, worst of 30 samples (ns) | | 3.00 | 5.55 | 1.96 | offset | printed, extracted comparator |
| Start-up, EN to 2 % band, 10 uA (us) | 10 or less | 2.72 | 4.00 | 2.00 | startup | met |
| Start-up final mean, 0 and 10 uA (V) | 5.335 to 5.665 (own row) | 5.509 to 5.512 | 5.502 to 5.506 | 5.515 to 5.518 | startup | met |
| Start-up peak after enable, 0 and 10 uA (V) | 5.665 or less (own row) | 5.523 | 5.511 | 5.531 | startup | met |
| Largest gate stress of a 5 V device (V) | 5.5 or less | 3.50 | 3.59 | 3.55 | startup, 0 and 10 uA | met |
| Largest drain stress of a 5 V device (V) | 10.5 or less | 4.18 | 4.16 | 4.25 | startup, 0 and 10 uA | met |
| Highest comparator input (V) | 1.98 or less | 1.003 | 1.001 | 1.005 | startup, 0 and 10 uA | met |
| No-load supply current, nominal (uA) | 100 or less | 75.9 | 72.0 | 112.2 | regulation | met (row at tt) |
| Supply current at 10 uA, nominal (uA) | | 164.8 | 209.7 | 187.5 | regulation | printed |
| Efficiency at 10 uA (%) | 35 or more (stretch) | 18.6 | 15.4 | 15.5 | regulation | missed (stretch) |
| Load step 0 to 10 uA and back, lowest and highest (V) | 5.335 to 5.665 | 5.491, 5.517 | 5.491, 5.508 | 5.491, 5.527 | loadstep | met |
| V1 in regulation, 10 uA (V) | | 3.11 | 3.01 | 3.21 | regulation | printed |
| Output step per toggle, 10 uA (mV) | | 16.9 | 7.2 | 27.8 | regulation | printed |
| Reverse charge per toggle, stage-2 switches (%) | 5 or less (own row) | 1.71 | 3.80 | 0.98 | doubler | met |
| Stage-2 transfer end after its CLK edge (ns) | before the next strobe at 25 | 20.7 | 22.6 | 20.7 | doubler | printed (a row of the crossings) |
| Switch junction forward bias, start-up (V) | 0.4 or less (own row) | 1.23 | 1.25 | 1.16 | startup | missed, listed |
| Switch junction forward bias, restart from 5.4 V, 3.0 V and the decayed rail (V) | 0.4 or less (own row) | 0.33, 0.82, 1.22 | 0.28, 0.86, 1.26 | 0.43, 0.77, 1.17 | restart | missed, listed |
| Gate stress through a restart, from 5.4 V, 3.0 V and the decayed rail (V) | 5.5 or less | 3.49, 3.49, 3.54 | 3.60, 3.60, 3.60 | 3.55, 3.55, 3.79 | restart | printed |
| Stage-2 level-up flips missed from a wrong start, spans of 1.5 V or more | 0 (own row) | 0 | 0 | 0 | levelup | met |
| Stage-2 level-up static current, every rail pair (uA) | 1 or less (own row) | 2.18 | 0.78 | 46.6 | levelup | missed, listed |
| FB error against 2/11 of TOP after a start-up staircase (%) | 0.5 or less (own row) | 0.084 | 0.089 | 0.079 | divider | met, extracted divider |
| Pump output resistance, toggling at every decision (kOhm) | 33 or less at slow_cold (own row) | 10.6 | 11.7 | 9.6 | blocks, model | met (row at slow_cold) |
| Pump open-loop level of the line through 5.3 and 5.7 V (V) | | 6.33 | 5.93 | 6.69 | model, blocks | printed |
| Preamplifier settling to 63 % (ns) | | 0.92 | 1.01 | 0.83 | model, blocks | printed |
| Model mean error against the transistor record, 10 uA (%) | 1 or less | 0.021 | 0.007 | | model | met |
| Model ripple error against the transistor record, 10 uA (%) | 25 or less | 4.0 | 4.2 | | model | met |
| Ripple from 1 to 5 us, transistors and model (mV) | | 23.8, 24.7 | 15.0, 14.3 | | model | printed |
| Back-to-back toggles from 1 to 5 us, transistors and model | | 0, 0 | 0, 0 | | model | printed |
| Model start-up, EN to 2 % band, 10 uA (us) | 10 or less (own row) | 2.22 | 3.19 | | model | met |

The model rows run at tt and slow_cold, which the agreement rows name, and the pump's output resistance is a row at slow_cold alone; the pump figures at fast_hot come from the blocks bench that `make model-records` runs (run of 2026-12-22). The long records of the model, 1.1 ms of load steps and of bursts at each corner, stay within 5.335 to 5.665 V at every corner (`doc/model_records.md`).

The drawn cells have these areas, from the same run: comparator 2,880 um² and divider 36,840 um². The planted faults are each caught in the same run: the comparator's input quad with one gate wired to INN by LVS; the divider tapped one unit low (the rail pumps open loop to 6.02 V) and the clock generator's toggle enabled by the inverted PUMP (the pump stops and the output falls to a mean of 5.07 V) by function_tt; and the stage-2 flying capacitors ten times too small by the pump's output resistance, 36.9 kOhm at slow_cold.

Rows not met stand in `signoff/pending` with their reasons, and CI prints that list. The junction rows are missed. Early in a start-up and after a long pause V1 lies above VOUT, so the stage-2 level-up latch and its drivers, between VLO = V1 and VDRIVE = VOUT, run on inverted rails; a start-up record of every switch well also reads the latch nodes past their rails while the latch span is below its kick, and other stage-2 and stage-1 switch junctions at 0.57 to 0.71 V while VOUT lags V1 and at enable. `doc/failures.rst` (note 4.1) records ten attempts and the changes that the analysis names next. The restarts start from states that pause records of the rail give (`make pause`). The level-up bench's static current is missed on the same inverted rails at fast_hot and with a latch midway at a span of 1.0 V at tt. At the crossings of the specification's ranges (`make crossings`, outside CI) every block row is met, and the whole rail at the two slow crossings shows no toggles on consecutive decisions.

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
| doubler | nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 | VIN VOUT VLO VNH CKA CKB GA GB VPHASE VDRIVE VSS | cross-coupled NMOS restored to VNH in selected p-wells, PMOS transfer gates from level-up latches between VLO and VOUT, held at DC by pull-downs from the gate phases clamped at a replica of VLO, switched n-wells |
| divider | res_high_po, cap_mim_m3_1 | TOP FB VSS | 9 + 2 identical units with end dummies, every tap balanced by a MIM to TOP, eleven equal FB plates |
| comparator | nfet_01v8, pfet_01v8, res_high_po | INP INN STROBE PUMP VDD VSS | resistively loaded preamplifier, StrongARM latch, SR latch, PUMP = 1 while INP < INN |

The doubler's parameter defaults are the second stage's sizes, which the top cell, the doubler bench and the level-up bench take as they stand; the top cell overrides them for stage 1. The booster takes VDD as well as its own rail, because each lift makes the complement of its input phase in the VDD domain for its cross-coupled shifter.

## 5. Use

The main job runs the whole rail at the typical corner with nominal devices, once with 10 uA and once without load, and prints VOUT (`vout_v`), ripple (`ripple_mv`) and supply current (`idd_ua`) with the other regulation figures. It exits 0 when the rail regulates. `make test` runs the tests of the measurement code, the cells and the model's record testbench, then the model's self-checking testbench, and `.ci/run` calls it too.

```
make regulation
make test
```

`make layout` draws the comparator and divider into `build/layout/`. `make bench BENCH=startup CORNER=slow_cold` runs any other bench at one corner, `make crossings` runs the block benches once at the crossings of the specification's ranges and the whole rail at the two slow ones, `make plots` redraws the layout pictures in `doc/plots/`, `make model-records` runs the model's long records at each corner, `make datasheet` runs the benches behind the datasheet's plots and draws them (outside CI, with gnuplot from Debian, which it installs when missing), `make pause` runs the pause and decay records of the rail at each corner and writes from them the start states of the decay and restart decks (`benches/pause_start.inc` and `benches/pause_state.inc`, outside CI), and `make signoff` runs the whole sign-off of the rail.

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Magic, Netgen, KLayout, Icarus Verilog 13, Tcl and make. `signoff run` on each configuration in `signoff/` judges every row of the specification at every corner, and for the drawn cells also DRC, LVS and extraction. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list.

### 5.1 Model

The real-number model of the rail, `model/tobdoublerail.sv`, holds one module a block and the top `tobdoublerail_model`, and runs in Icarus Verilog 13 (`iverilog -g2012`, `vvp -n`). The pump delivers one packet Cp (Voc - VOUT) per toggle, less a dip drawn from VOUT ahead of the transfer, into the load capacitance; the divider is its ratio; the comparator decides at each strobe on a first-order lag of FB - VREF against its offset and answers after its decision delay; the clock generator samples EN and toggles the phase on PUMP as the cell does. Every analog state advances on one shared time step DT of 0.1 ns.

The parameters come from block benches at each corner, run by the command `model/run.tcl` through the sign-off's header and netlist, so the comparator and divider are the extracted ones. The table lists them.

| Parameter | Bench | Measured as |
|---|---|---|
| VOC, CP | `benches/pump.sp` | net charge per toggle with the output held at 5.3 and 5.7 V, the pump toggling at every decision |
| Q_DIP, T_DIP_START, T_DIP_END | `benches/pump.sp` | the charge drawn from the output ahead of the transfer, and the window of a uniform draw with its mean and spread |
| T_FORWARD, TAU_TRANSFER | `benches/pump.sp` | start and time constant of an exponential with the mean and spread of the forward current |
| T_CAPTURE, T_STROBE, R_REST | `benches/pump.sp` | capture and strobe after each CLK edge; the rail's own drain on VOUT with EN low |
| RATIO, C_RAIL, TAU_PRE | `benches/preamp.sp` | FB over TOP at DC, the divider's capacitance at 1 MHz, and 63 % of the preamplifier's response to a 2 mV step on FB |
| VOS, T_DECISION | `benches/offset.sp` | the comparator's trip point and decision delay |

The `blocks` bench of the sign-off prints the parameters, and the row pump_rout holds the pump's output resistance at slow_cold. The `model` bench adds the transistor reference record (the regulation deck at 10 uA, run to 5 us) and the model from the same start, and prints `mean_error_pct` and `ripple_error_pct` over the window from 1 to 5 us for the rows model_mean and model_ripple, and the model's start-up for the row model_startup. `make model-records` runs the model over long load-step and burst records at each corner and writes `doc/model_records.md`.

The self-checking testbench `model/tb/selfcheck.sv` holds the model to known answers: the open-loop level VOC - ILOAD/(2 f CP) at 10 and 50 uA, the regulated mean (VREF + VOS)/RATIO for offsets of +5, 0 and -5 mV, and a held enable that never toggles, never lifts VOUT and leaves no control signal unknown. The record testbench `model/tb/record.sv` runs long records. Each model parameter is a top-level parameter of it (for example `iverilog -g2012 -P record.CP=1.5e-12`), and the following settings control the run.

| Setting | Default | Function |
|---|---|---|
| `VOUT0` | 0 V | VOUT at the start |
| `T_STOP` | 10 us | length of the run |
| `T_EN` | 0 s | time at which EN rises, high from the start at 0 |
| `RECORD_EVERY` | 1 | one record line every this many steps |
| `ILOAD_DC` | 10 uA | load when no profile is given |
| `VREF_DC` | 1.000 V | reference |
| `T_CLK` | 50 ns | clock period |
| `+load=FILE` | | load profile, one line `time_s current_A` a step, held from its time on |
| `+record=FILE` | | CSV record with the columns `time,vout,fb,pump,phase` |

At the end of a run it prints `vout_min_v`, `vout_max_v`, `toggles` and `pairs`, where a pair is a toggle on the CLK edge after another toggle. A load profile that cannot be opened or read stops the run with a non-zero exit status. A 1 ms record took 41 to 60 s of CPU on this machine.

## 6. Files

| Path | Contents |
|---|---|
| `cells/` | one block a file: clkgen, booster, doubler, divider, comparator and the top cell |
| `layout/` | Magic scripts that draw the comparator and the divider |
| `benches/` | ngspice decks: regulation, startup, restart, loadstep, offset, doubler, stage1, levelup, divider, clkgen, pause and decay, and the model's pump and preamp block benches, with the shared rail stimulus, the rest state and the generated pause states |
| `meas/` | Tcl measurements run as bench post scripts, the stress probe table and its include generator, and the generator of the pause states |
| `model/` | the real-number model of the rail, its self-checking and record testbenches, the command benches that set it from the block benches, and the long records |
| `tests/` | tcltest files, `tests/cases/` with the known-answer records and their generator, load profiles and a planted model bug |
| `signoff/` | the configurations of the rail, the comparator and the divider, the locked limits copy, the planted layout fault, the crossings configuration and the pending list |
| `doc/` | datasheet, design review record, design failures, the area estimate and the plots with their generators |
