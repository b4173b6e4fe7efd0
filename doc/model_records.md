<!-- Written by model/records.tcl (make model-records); do not edit. -->

# Long records of the real-number model

Run of 2026-12-22. Every figure comes from the model, with the parameters of its block benches at each corner (schematic pump, extracted comparator and divider). Each record starts from 0 V with EN at 1 us and 100 pF on the output, and its figures are taken from 100 us to its end. A record fails when its output leaves 5.335 to 5.665 V.

- loadstep: 0 to 10 uA at 200, 700 and 1000 us, back at 500, 900 and 1001 us, 1.1 ms.
- burst: bursts of 10 uA for 2 us every 20 us from 100 us, 1.1 ms.

| Corner | Record | Mean (V) | Lowest (V) | Highest (V) | Peak to peak (mV) | Toggles | Back-to-back | Result |
|---|---|---|---|---|---|---|---|---|
| tt | loadstep | 5.5064 | 5.4903 | 5.5176 | 27.3 | 3676 | 0 | ok |
| tt | burst | 5.5077 | 5.4902 | 5.5176 | 27.4 | 1643 | 0 | ok |
| slow_cold | loadstep | 5.5023 | 5.4917 | 5.5086 | 16.9 | 7534 | 0 | ok |
| slow_cold | burst | 5.5036 | 5.4916 | 5.5086 | 17.0 | 3257 | 0 | ok |
| fast_hot | loadstep | 5.5116 | 5.4893 | 5.5281 | 38.8 | 2401 | 0 | ok |
| fast_hot | burst | 5.5126 | 5.4893 | 5.5281 | 38.8 | 1123 | 0 | ok |

The parameters of each corner, from its blocks bench:

| Corner | Voc (V) | Cp (pF) | Rout (kOhm) | Dip (pC) | Transfer tau (ns) | Preamplifier tau (ns) | Offset (mV) | Delay (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 6.328 | 2.357 | 10.63 | 0.418 | 1.83 | 0.92 | -0.16 | 2.18 |
| slow_cold | 5.931 | 2.139 | 11.69 | 0.349 | 1.46 | 1.01 | 0.02 | 3.12 |
| fast_hot | 6.692 | 2.611 | 9.58 | 0.448 | 2.16 | 0.83 | -0.28 | 1.67 |
