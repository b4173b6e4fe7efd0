<!-- Written by model/records.tcl (make model-records); do not edit. -->

# Long records of the real-number model

Run of 2026-12-21. Every figure comes from the model, with the parameters of its block benches at each corner (schematic pump, extracted comparator and divider). Each record starts from 0 V with EN at 1 us and 100 pF on the output, and its figures are taken from 100 us to its end. A record fails when its output leaves 5.335 to 5.665 V.

- loadstep: 0 to 10 uA at 200, 700 and 1000 us, back at 500, 900 and 1001 us, 1.1 ms.
- burst: bursts of 10 uA for 2 us every 20 us from 100 us, 1.1 ms.

| Corner | Record | Mean (V) | Lowest (V) | Highest (V) | Peak to peak (mV) | Toggles | Back-to-back | Result |
|---|---|---|---|---|---|---|---|---|
| tt | loadstep | 5.5049 | 5.4885 | 5.5162 | 27.7 | 3678 | 0 | ok |
| tt | burst | 5.5063 | 5.4885 | 5.5162 | 27.7 | 1643 | 0 | ok |
| slow_cold | loadstep | 5.4990 | 5.4874 | 5.5059 | 18.5 | 7485 | 754 | ok |
| slow_cold | burst | 5.5002 | 5.4874 | 5.5084 | 21.0 | 3232 | 139 | ok |
| fast_hot | loadstep | 5.5096 | 5.4872 | 5.5264 | 39.1 | 2396 | 0 | ok |
| fast_hot | burst | 5.5108 | 5.4872 | 5.5264 | 39.1 | 1120 | 0 | ok |

The parameters of each corner, from its blocks bench:

| Corner | Voc (V) | Cp (pF) | Rout (kOhm) | Dip (pC) | Transfer tau (ns) | Preamplifier tau (ns) | Offset (mV) | Delay (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 6.323 | 2.364 | 10.58 | 0.419 | 1.84 | 4.20 | -0.40 | 2.05 |
| slow_cold | 5.928 | 2.149 | 11.64 | 0.387 | 1.50 | 4.55 | -0.60 | 3.96 |
| fast_hot | 6.692 | 2.610 | 9.58 | 0.447 | 2.16 | 3.82 | -0.59 | 1.57 |
