# Corner crossings

Each block's shortest bench and the model bench were run once outside CI at
the crossings of the specification's ranges, with `make crossings`
(benches/crossings.toml adds the three crossing corners to the
configuration). The block figures are from the schematic (the model bench
takes its array and loads from the extracted array), from that run on
2026-12-25 on commit c2f1422. The slow corner (ss, 1.08 V, -20 C,
worst-case passives) is the crossing of slow and cold.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| slow     | ss | 1.08 V | -20 C | worst case |
| fast_low | ff | 1.08 V | 70 C  | best case |
| slow_bcs | ss | 1.08 V | -20 C | best case |
| fast_wcs | ff | 1.32 V | 70 C  | worst case |

The results are given below, against each row's limit. The model rows are
the worst of the five mismatch samples of the model bench.

| Row | Limit | slow | fast_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| settling (LSB)          | 0.5     | 0.026   | 0.026  | 0.037   | 0.022   |
| droop (LSB)             | 0.5     | 0.131   | 0.212  | 0.155   | 0.195   |
| tracking (LSB)          | 0.5     | 0.061   | 0.024  | 0.060   | 0.062   |
| aperture_delay (ns)     | 3       | 2.16    | 1.08   | 1.90    | 1.00    |
| bootstrap_stress (VDD)  | 1.1     | 1.060   | 1.051  | 1.059   | 1.065   |
| comparator_noise (uV)   | 300     | 162     | 224    | 162     | 277     |
| decision_lag (ns)       | 0.3 min | 1.02    | 0.71   | 1.01    | 0.53    |
| decision_hold (ns)      | 0.3 min | 1.94    | 1.05   | 1.72    | 0.83    |
| reference_short (nA)    | 10      | 0.000015 | 0.54  | 0.000015 | 0.0035 |
| input_path_settle (ns)  | 20      | 1.65    | 1.27   | 1.63    | 1.26    |
| input_path_supply (nA)  | 50      | 0.36    | 4.6    | 0.36    | 5.8     |
| model reach (V)         | 1.0 min | 1.0525  | 1.0438 | 1.0444  | 1.0520  |
| model calibrated DNL (LSB) | 0.7  | 0.42    | 0.55   | 0.46    | 0.45    |
| model calibrated INL (LSB) | 1.0  | 0.50    | 0.55   | 0.53    | 0.61    |
| model SNDR (dB)         | 57 min  | 59.14   | 58.93  | 59.11   | 58.57   |

Every block holds its rows at every crossing, so no crossing is kept as a
row. The narrowest margins are the decision lag and hold at fast_wcs (0.53
and 0.83 ns). The model's reach, the differential input at which its
best-fit line meets an end code, stays at 1.044 V or more: the reach follows
the capacitor corner (1.052 V with worst-case passives, 1.044 V with best
case) and hardly the supply or temperature, and the same figure from the
whole-circuit conversion run is 1.044 to 1.053 V at tt, slow and fast. The
model's stretch SNDR of 60 dB is missed at every crossing, as at the locked
corners.

The whole-circuit conversion and weight benches were not run at the
crossings: each run takes 30 to 67 CPU-minutes at the locked corners.

## Sampling with the logic's RSTL

The two sampling benches that take RSTL from the logic's own path were run at
the crossings on 2026-12-25 on the circuit with RSTL eight delay cells after
CLK (tracking_phases with benches/crossings.toml, sampling_dc on the drawn
switch with benches/crossings_switch.toml; both are in `make crossings`).

| Row | Limit | slow | fast_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| tracking_phases (LSB)            | 0.5  | 0.074 | 0.048 | 0.071 | 0.116 |
| its release margin (ns)          | none | 2.86  | 2.07  | 2.94  | 1.17  |
| sampling_dc, drawn switch (LSB)  | 0.5  | 0.108 | 0.078 | 0.113 | 0.074 |
| its release margin (ns)          | none | 2.10  | 1.42  | 2.19  | 0.57  |

The slow column of sampling_dc is from its configuration's own slow corner
(signoff/sar_bootstrap.toml). RSTL falls after both switches are off at every
crossing (doc/notes/c4-release.md).

