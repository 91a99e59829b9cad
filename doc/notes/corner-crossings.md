# Corner crossings

Each block's shortest bench was run once outside CI at the crossings of the
specification's ranges, with `make crossings` (benches/crossings.toml adds the
three crossing corners to the configuration). All figures are from the
schematic, from that run on 2026-12-23. The slow corner (ss, 1.08 V, -20 C,
worst-case passives) is the crossing of slow and cold.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| slow     | ss | 1.08 V | -20 C | worst case |
| fast_low | ff | 1.08 V | 70 C  | best case |
| slow_bcs | ss | 1.08 V | -20 C | best case |
| fast_wcs | ff | 1.32 V | 70 C  | worst case |

The results are given below, against each row's limit.

| Row | Limit | slow | fast_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| settling (LSB)          | 0.5     | 0.0085  | 0.034  | 0.010   | 0.026   |
| droop (LSB)             | 0.5     | 0.119   | 0.275  | 0.151   | 0.249   |
| tracking (LSB)          | 0.5     | 0.079   | 0.035  | 0.077   | 0.061   |
| aperture_delay (ns)     | 3       | 2.08    | 1.06   | 1.83    | 0.94    |
| bootstrap_stress (VDD)  | 1.1     | 1.060   | 1.049  | 1.059   | 1.064   |
| comparator_noise (uV)   | 300     | 162     | 224    | 162     | 277     |
| decision_lag (ns)       | 0.3 min | 0.89    | 0.75   | 0.88    | 0.58    |
| decision_hold (ns)      | 0.3 min | 1.70    | 0.85   | 1.77    | 0.51    |
| reference_short (nA)    | 10      | 0.000015 | 0.54  | 0.000015 | 0.0035 |

Every block holds its rows at every crossing, so no crossing is kept as a
row. The narrowest margin is the decision hold at fast_wcs (0.51 ns). The
VREFP current with UP and DN both high is largest at fast_low (0.54 nA),
well inside its 10 nA.
The whole-circuit conversion and weight benches were not run at the
crossings, because they do not complete at the three locked corners yet.
