# ortolan-sar

ortolan-sar is a 10-bit, 100 kS/s fully differential SAR ADC hard macro for IHP SG13G2. It draws
at most 15 uW from 1.2 V and has a weight-measurement test mode, so that a production tester can
read the true capacitor weights of its split-capacitor DAC and downstream reconstruction can
correct an array that is not matched to 10 bits.

Each input is sampled on the top plates of the CDAC by a bootstrapped switch. A StrongARM
comparator decides on the top-plate difference, and an asynchronous ready-and-delay loop clocks
twelve bit cycles with sub-binary weights (192, 112, 64, 48, 32, 32, 16, 8, 4, 2, 1 LSB and a final
decision). The macro outputs the twelve raw decisions. Reconstruction with nominal or measured
weights is done outside the macro.

```
 VINP ──[sar_bootstrap]── TOPP ──┬──────────────┐
                                 │   cdac_array │   ┌────────────┐ DECP,DECN ┌────────────┐ BITCLK
 VINN ──[sar_bootstrap]── TOPN ──┤  (C1..C11,   ├──>│ comparator ├──────────>│ ready_loop ├───────┐
                                 │   Ca, dummy) │   └─────▲──────┘           └─────▲──────┘       │
                  22 bottom plates ▲  LSBP/LSBN ▲         │ CLKC       DECP        │ CONV_EN      │
            cdac_switch x22 ───────┘ cdac_reset ┘         └────────────────────────┴──── sar_logic ┘
            (VREFP / VCM / VREFN)                           CLK RST_N TEST_EN TEST_CAP ──> DOUT DONE TEST_SIGN
```

## Results

The table below gives the specification's rows and the project's own rows, as the datasheet
(doc/datasheet.md) does. The transistor figures are from the schematics of every block with the
CDAC array drawn and extracted (layout/cdac_array.tcl). The whole-circuit rows (code error,
power, conversion time and CPU) are from `.ci/run` of 2026-12-23 on a clean clone of commit
3698f1d. The block rows are from `signoff sim signoff/ortolan.toml BENCH --corner
tt,slow,fast` runs of 2026-12-23, and the array alone is from `signoff run
signoff/cdac_array.toml`. The model rows are from `signoff sim signoff/ortolan.toml model
model_noise model_wide --corner tt,slow,fast --samples 5` of 2026-12-23 on commit 02a014a, and
cover five fixed-seed samples a corner; rows marked "redrawn array" are from `signoff sim` runs of
2026-12-24 on commit bd3e53d, and the whole-circuit and block rows are still those of the
earlier drawing. signoff/pending gives the reason for every row that is
not met.

| Row | Limit | Figure (tt, slow, fast) | Status |
|---|---|---|---|
| conversion_tt, conversion (code error after best fit, eight held inputs) | 2 LSB, 4 LSB | 1.169, 1.307, 1.151 LSB | met |
| power at 100 kS/s | 15 uW | 1.866 uW at tt (VDD 1.795, VREFP 0.065, VCM 0.006) | met |
| weight, C1 on transistors against the model | 0.5 LSB | 0.000 at tt (`signoff sim` of 2026-12-23); 0.125, 0.000 at slow and fast against the earlier Python procedure (CI of 3698f1d) | met |
| weight on four mismatch samples at tt (benches/mismatch.toml, outside CI) | 0.5 LSB | 0.875, 0.375, 0.250, 0.625 LSB against the earlier Python procedure | not met (doc/notes/weight-mismatch.md) |
| shortfall of the extracted array (cdac_array) | 0.4 LSB | 0.000, 0.000, 0.000 LSB | met |
| sweep_error, ideal conversion on the extracted array's weights with nominal reconstruction (cdac_array, project) | 1.5 LSB | 0.541, 0.538, 0.552 LSB | met |
| settling at slow | 0.5 LSB | 0.0080 LSB | met |
| droop at fast, from the sampling edge through a conversion | 0.5 LSB | 0.263 LSB | met |
| tracking, 50 kHz full-scale sine | 0.5 LSB | 0.032, 0.078, 0.080 LSB | met |
| comparator noise (stretch, estimate from .noise) | 300 uV | 213, 162, 277 uV | met |
| calibrated_dnl (model, redrawn array) | 0.7 LSB | 0.29 to 1.03, 0.26 to 1.09, 0.23 to 1.13 LSB | not met in 5 of 15 runs: ramp levels of those arrays lie within the weight estimate's quantization error of a code boundary, and about one array in ten misses even with exact weights (doc/notes/model-linearity.md, section 6) |
| calibrated_inl (model, redrawn array) | 1.0 LSB | 0.30 to 0.75, 0.31 to 0.85, 0.32 to 0.80 LSB | met |
| sndr after weight measurement (model, redrawn array) | 57 dB | 59.28 to 60.61, 59.84 to 60.84, 59.28 to 60.25 dB | met |
| sndr_stretch (model) | 60 dB | as sndr | not met in 6 of 15 runs (stretch) |
| noise_budget, model SNDR with 750 uV comparator noise (project) | below 57 dB | 55.44 to 55.70, 55.64 to 55.93, 55.35 to 55.81 dB | met |
| wide_dnl, wide_inl, wide_sndr, mismatch four times the kit's (project, tt, redrawn array) | 0.7 LSB, 1.0 LSB, 57 dB | 0.83 to 1.12 LSB, 0.58 to 0.75 LSB, 58.34 to 59.07 dB | DNL not met: the arrays' own weights already give 1.00 to 1.12 LSB (doc/notes/model-linearity.md, section 6) |
| model_weight_error, estimate against the array's AC weights (project) | 0.25 LSB | 0.030 to 0.038, 0.026 to 0.057, 0.032 to 0.047 LSB | met |
| logic_bench, logic_reset (Icarus) | 0 failures, 0 unknowns | 0 failures in 613 conversions, 0 unknowns on RTL and netlist | met |
| flow: setup and hold slack at slow and fast, route violations | 0 ns, 0 | setup 0.093 and 0.176 ns, hold 0.449 and 0.179 ns, 0 violations | met |
| conversion_time, CONV_EN to DONE (project) | 700 ns | 192, 414, 113 ns | met |
| startup, DONE before the first sample (project) | 0 | 0, 0, 0 | met |
| test_sign_hold, TEST_SIGN edges while DONE is high (project) | 0 | 0, 0, 0 | met |
| conversion_cpu, weight_cpu, ngspice CPU seconds on one thread (project) | 1,500 s | 2,006 and 2,030, 2,465 and 2,452, 1,892 and 1,867 s | not met |
| decision_lag, BITCLK after DECP settles (project) | at least 0.3 ns | 0.68, 0.89, 0.58 ns | met |
| decision_hold, DECP after the register clock (project) | at least 0.3 ns | 0.82, 1.70, 0.57 ns | met |
| reference_short, VREFP current with UP and DN high (project) | 10 nA | 0.00013, 0.000015, 0.0035 nA | met |
| bootstrap_stress, largest terminal-pair voltage (project) | 1.1 VDD | 1.072, 1.060, 1.054 VDD | met |
| aperture_delay, fitted sampling delay (project) | 3 ns | 0.90, 2.15, 0.90 ns | met |

## Set-up and use

The project needs the tools of this machine kind: ngspice, xschem, Yosys, Icarus Verilog, Magic,
Netgen, KLayout, the IHP SG13G2 kit under PDK_ROOT, OpenROAD with its flow scripts under FLOW_HOME, Python 3 with numpy (and matplotlib for the plots), and `signoff`, the project's sign-off command.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failing item is on the pending list.

On a fresh machine two commands do all set-up. This one builds the netlists and the logic and
runs the main job, a conversion of nine held inputs on transistors at the typical corner:

    make conversion

This one passes the tests of the measurement scripts:

    make test

`.ci/run` builds everything, runs the tests and runs `signoff run` whole on every configuration
in signoff/. The whole-circuit conversion and weight runs take 31 to 41 CPU-minutes each, and CI
took 2,696 s on 8 cores for commit 3698f1d. `make whole-circuit` runs both benches at tt, slow and fast
with eight times the time-out, and `make conversion` runs the conversion at tt the same way.
`make large-input`, `make mismatch` and `make crossings` run the cases that stay outside CI.
`make logic-bench` and `make flow` run the logic's bench and its OpenROAD flow alone. The
datasheet's plots are drawn by `python3 scripts/plots.py RUN/model_curves.npz --title TEXT` from
a model bench run.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic per analog block, the project symbols and xschemrc |
| spice/ | the hand-written top level, ortolan_sar.spice |
| layout/ | the Magic script that draws the CDAC array |
| rtl/ | conversion control in SystemVerilog |
| flow/ | its Yosys script and its OpenROAD flow, config and constraints |
| model/ | real-number model of the analog part, its testbench, and the logic's bench and reset test |
| benches/ | ngspice decks, one per row |
| scripts/, tests/ | reconstruction, weight estimate, DNL/INL, FFT, bench scripts and plots, with their tests |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
