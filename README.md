# ortolan-sar

ortolan-sar is a 10-bit, 100 kS/s fully differential SAR ADC hard macro for IHP SG13G2. It draws
at most 15 uW from 1.2 V and has a weight-measurement test mode, so that a production tester can
read the true capacitor weights of its split-capacitor DAC and downstream reconstruction can
correct an array that is not matched to 10 bits.

Each input is sampled on the top plates of the CDAC by a bootstrapped switch. A StrongARM
comparator decides on the top-plate difference, and an asynchronous ready-and-delay loop clocks
twelve bit cycles with sub-binary weights (192, 112, 64, 48, 32, 32, 16, 8, 4, 2, 1 LSB and a final
decision). The macro outputs the twelve raw decisions. Reconstruction with nominal or measured
weights, and with code boundaries set once from the measured weights (datasheet, section 5), is
done outside the macro.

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
CDAC array drawn and extracted (layout/cdac_array.tcl). Unless a row says otherwise, the figures
are from `.ci/run` of 2026-12-24 on a clean clone of commit 9898203: the whole-circuit rows
(code error, power, conversion time and CPU), the block rows, the array alone (`signoff run
signoff/cdac_array.toml`) and the model rows, which cover five fixed-seed samples a corner.
signoff/pending gives the reason for every row that is not met.

| Row | Limit | Figure (tt, slow, fast) | Status |
|---|---|---|---|
| conversion_tt, conversion (code error after best fit, eight held inputs) | 2 LSB, 4 LSB | 0.433, 0.622, 0.611 LSB | met |
| power at 100 kS/s | 15 uW | 2.258 uW at tt (VDD 2.182, VREFP 0.070, VCM 0.006) | met |
| power_10k, power at 10 kS/s from each run's energy per conversion and static power (project, tt) | 1.5 uW | 0.266 uW at tt (22.0 pJ, 0.046 uW static); 0.176 uW at slow, 1.613 uW at fast with 1.323 uW of leakage | met |
| weight, C1 on transistors against the model | 0.5 LSB | 0.000, 0.000, 0.000 LSB (C1 183.52, 184.14, 182.77 LSB on the macro's weights, on both) | met |
| weight on four mismatch samples at tt (benches/mismatch.toml, outside CI) | 0.5 LSB | 0.875, 0.375, 0.250, 0.625 LSB against the earlier Python procedure (2026-12-23) | not met (doc/notes/weight-mismatch.md) |
| shortfall of the extracted array (cdac_array) | 0.4 LSB | 0.000, 0.000, 0.000 LSB | met |
| sweep_error, ideal conversion on the extracted array's weights with nominal reconstruction (cdac_array, project) | 1.5 LSB | 0.541, 0.538, 0.552 LSB | met |
| settling at slow | 0.5 LSB | 0.0225 LSB | met |
| droop at fast, from the sampling edge through a conversion | 0.5 LSB | 0.269 LSB | met |
| tracking, 50 kHz full-scale sine | 0.5 LSB | 0.031, 0.081, 0.084 LSB | met |
| tracking_long, CLK high for 50 us at 10 kS/s, 4.29 kHz full-scale sine (project) | 0.5 LSB | 0.042, 0.091, 0.288 LSB, lowest boot voltage 1.061, 0.993, 0.845 V | met |
| tracking_long_delay, delay of the same fit (project) | 3 ns | 5.2, 3.7, 45.1 ns | not met: the boot node leaks about 3.3 nA at fast and the fit takes the resulting error as delay; held at 0 to 5 ns the fast error is 0.73 to 0.80 LSB (doc/notes/sampling-switch-layout.md) |
| drawn sampling switch alone, extracted, tracking row (sar_bootstrap) | 0.5 LSB | 0.107, 0.152, 0.071 LSB; DRC clean; LVS open while the schematic keeps its estimated wire loads | met, LVS open |
| comparator noise (stretch, estimate from .noise) | 300 uV | 213, 162, 277 uV | met |
| calibrated_dnl (model, signoff sim of 2026-12-24 on 6eae270, code boundaries from the measured weights) | 0.7 LSB | 0.29 to 0.48, 0.23 to 0.41, 0.23 to 0.45 LSB | met (doc/notes/model-linearity.md, section 7) |
| calibrated_inl (model, same runs) | 1.0 LSB | 0.30 to 0.52, 0.31 to 0.56, 0.32 to 0.54 LSB | met |
| sndr after weight measurement (model, same runs) | 57 dB | 59.65 to 60.62, 59.89 to 60.84, 59.34 to 60.25 dB | met |
| sndr_stretch (model, same runs) | 60 dB | as sndr | not met in 6 of 15 runs (stretch) |
| noise_budget and noise_budget_800, model SNDR with 750 and 800 uV comparator noise, array without mismatch (project, tt, same date and commit) | below 57 dB | 57.42 dB, 56.99 dB | 750 uV not met: the model's comparator noise adds about 85% of its variance, so 750 uV sits at the budget's edge (56.55 to 57.02 dB on the five mismatch samples); 800 uV met |
| wide_dnl, wide_inl, wide_sndr, mismatch four times the kit's (project, tt, same date and commit) | 0.7 LSB, 1.0 LSB, 57 dB | 0.48 to 0.68 LSB, 0.65 to 0.87 LSB, 56.90 to 58.96 dB | DNL and INL met; SNDR not met in 1 of 5: the boundaries that take that array's missing codes away cost 1.4 dB (doc/notes/model-linearity.md, section 7) |
| model_weight_error, estimate against the array's AC weights (project) | 0.25 LSB | 0.041 to 0.078, 0.035 to 0.060, 0.031 to 0.070 LSB | met |
| logic_bench, logic_reset (Icarus) | 0 failures, 0 unknowns | 0 failures, 0 unknowns | met |
| flow: setup and hold slack at slow and fast, route violations | 0 ns, 0 | setup 0.093 and 0.176 ns, hold 0.449 and 0.179 ns, 0 violations | met |
| conversion_time, CONV_EN to DONE (project) | 700 ns | 150, 345, 90 ns | met |
| startup, DONE before the first sample (project) | 0 | 0, 0, 0 | met |
| test_sign_hold, TEST_SIGN edges while DONE is high (project) | 0 | 0, 0, 0 | met |
| conversion_cpu, weight_cpu, ngspice CPU seconds on one thread (project) | 1,500 s | 2,348 and 2,384, 3,579 and 3,525, 1,910 and 1,927 s | not met, out of reach after three recorded attempts (doc/notes/whole-circuit-runs.md, timestep-stops.md, cpu-solver.md) |
| decision_lag, DECP settled before its latch's gate made_q[k] (project) | at least 0.3 ns | 0.69, 1.02, 0.52 ns | met |
| decision_hold, DECP still valid after made_q[k] rises (project) | at least 0.3 ns | 1.14, 1.94, 0.74 ns | met |
| loop_clkc_edges, ready loop on 0.5 ns BITCLK pulses (project) | 0 edges | 0, 0, 0 | met |
| reference_short, VREFP current with UP and DN high (project) | 10 nA | 0.00013, 0.000015, 0.0035 nA | met |
| bootstrap_stress, largest terminal-pair voltage (project) | 1.1 VDD | 1.073, 1.060, 1.056 VDD | met |
| aperture_delay, fitted sampling delay (project) | 3 ns | 0.89, 2.14, 0.90 ns | met |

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
in signoff/. The whole-circuit conversion and weight runs take 36 to 67 CPU-minutes each, and the
project's CI took 3,649 s for commit 999b924; `.ci/run` took 4,533 s on 8 cores for commit
a99d3e4, 4,887 s for a5966bc and 4,557 s for 9898203, with 15,733, 17,513 and 15,673 CPU-s in
the six whole-circuit runs, more than a two-core machine runs in 120 minutes (doc/notes/whole-circuit-runs.md). `make whole-circuit` runs both benches at tt, slow and fast
with eight times the time-out, and `make conversion` runs the conversion at tt the same way.
`make large-input`, `make mismatch`, `make mismatch-offset`, `make crossings`, `make random-inputs`, `make overrange` and
`make c1-copy` run the cases that stay outside CI.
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
