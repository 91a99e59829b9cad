# ortolan-sar

ortolan-sar is a 10-bit, 100 kS/s fully differential SAR ADC hard macro for IHP SG13G2. It draws
at most 15 uW from 1.2 V and has a weight-measurement test mode, so that a production tester can
read the true capacitor weights of its split-capacitor DAC and downstream reconstruction can
correct an array that is not matched to 10 bits.

Each input is sampled on the top plates of the CDAC by a bootstrapped switch, on all of the
array but C4, whose bottom plates follow the inputs while tracking, so the array reaches about
1.05 V, beyond the 2.0 Vpp full scale, and a code is about 1.05 LSB of full scale. A StrongARM
comparator decides on the top-plate difference, and an asynchronous ready-and-delay loop clocks
twelve bit cycles with sub-binary weights (192, 112, 64, 48, 32, 32, 16, 8, 4, 2, 1 codes and a final
decision). The macro outputs the twelve raw decisions. Reconstruction with nominal or measured
weights, and with code boundaries set once from the measured weights (datasheet, section 5), is
done outside the macro.

```
 VINP ──[sar_bootstrap]── TOPP ──┬──────────────┐
                                 │   cdac_array │   ┌────────────┐ DECP,DECN ┌────────────┐ BITCLK
 VINN ──[sar_bootstrap]── TOPN ──┤  (C1..C11,   ├──>│ comparator ├──────────>│ ready_loop ├───────┐
                                 │   Ca, dummy) │   └─────▲──────┘           └─────▲──────┘       │
                  22 bottom plates ▲  LSBP/LSBN ▲         │ CLKC       DECP        │ CONV_EN      │
  cdac_switch, cdac_input_switch ──┘ cdac_reset ┘         └────────────────────────┴──── sar_logic ┘
            (VREFP / VCM / VREFN, C4 also VIN)              CLK RST_N TEST_EN TEST_CAP ──> DOUT DONE TEST_SIGN
```

## Results

The table below gives the specification's rows and the project's own rows, as the datasheet
(doc/datasheet.md) does. The transistor figures are from the schematics of every block with the
CDAC array drawn and extracted (layout/cdac_array.tcl). The whole-circuit rows and the two
sampling benches that take RSTL from the logic (tracking_phases; sampling_dc on the drawn and
extracted switch) are from `signoff sim` runs of 2026-12-25 on commit 9ce288e. Rows of the other
benches that hold C4's driver (settling, droop, tracking, input path, make full-scale) and the
model rows, which cover five fixed-seed samples a corner, are from `signoff sim` runs of
2026-12-25 on commit a463808, before RSTL moved eight delay cells after CLK. The
other rows are from `.ci/run` of 2026-12-24 on a clean clone of commit 9898203, whose circuits
they share: the comparator, the loop, the bottom-plate driver, the array alone (`signoff run
signoff/cdac_array.toml`), the drawn sampling switch and the logic. signoff/pending gives the
reason for every row that is not met.

| Row | Limit | Figure (tt, slow, fast) | Status |
|---|---|---|---|
| conversion_tt, conversion (code error after best fit, eight held inputs) | 2 LSB, 4 LSB | 0.433, 0.485, 0.473 LSB | met |
| reach, input at which the fitted line of the same run meets an end code (project) | at least 1.0 V | 1.048, 1.053, 1.044 V | met |
| full scale, codes at +1.0 V and -1.0 V against the line through the other codes, and the codes after them (make full-scale, outside CI, tt and fast) | 2 LSB at tt, 4 LSB | 0.657 and 1.085 LSB; after them 0.154 and 0.392 LSB | met |
| power at 100 kS/s | 15 uW | 2.314 uW at tt (VDD 2.238, VREFP 0.070, VCM 0.007) | met |
| power_10k, power at 10 kS/s from each run's energy per conversion and static power (project, tt) | 1.5 uW | 0.274 uW at tt (22.5 pJ, 0.048 uW static); 0.181 uW at slow, 1.696 uW at fast with 1.400 uW of leakage | met |
| weight, C1 on transistors against the model | 0.5 LSB | 0.000, 0.000, 0.000 LSB (C1 183.52, 184.14, 182.77 LSB of the top plates on the macro's weights, on both) | met |
| weight on four mismatch samples at tt (benches/mismatch.toml, outside CI) | 0.5 LSB | 0.875, 0.375, 0.250, 0.625 LSB against the earlier Python procedure (2026-12-23, before C4's plates followed the inputs; not run again) | not met (doc/notes/weight-mismatch.md) |
| shortfall of the extracted array (cdac_array) | 0.4 LSB | 0.000, 0.000, 0.000 LSB | met |
| sweep_error, ideal conversion on the extracted array's weights with nominal reconstruction (cdac_array, project) | 1.5 LSB | 0.541, 0.538, 0.552 LSB | met |
| settling at slow, full-scale input | 0.5 LSB | 0.0257 LSB | met |
| droop at fast, from the sampling edge through a conversion, inputs at the pins' limits | 0.5 LSB | 0.221 LSB | met |
| tracking, 50 kHz full-scale sine, 500 ohm source, ten samples at eight phases | 0.5 LSB | 0.042, 0.061, 0.094 LSB; other phases of the sine give larger errors | met |
| tracking_phases, 50 kHz full-scale sine at 24 phases, CLK high 9.45 us, RSTL from the logic (project) | 0.5 LSB | 0.101, 0.074, 0.161 LSB; RSTL 1.91, 2.86, 1.23 ns after the later switch is off | met |
| sampling_dc, 25 held DC inputs over +-0.99 V on the drawn switch, RSTL from the logic (sar_bootstrap, project) | 0.5 LSB | 0.122, 0.108, 0.130 LSB; RSTL 1.25, 2.10, 0.72 ns after the later switch is off | met; open in sign-off while the drivers, reset, comparator and logic path in its bench have no layout |
| input_path_settle, input_path_supply, C4's driver (project) | 20 ns, 50 nA | 1.44, 1.65, 1.21 ns; 0.18, 0.36, 5.8 nA | met |
| tracking_long, CLK high for 50 us at 10 kS/s, 4.29 kHz full-scale sine (project) | 0.5 LSB | 0.032, 0.083, 0.260 LSB, lowest boot voltage 1.061, 0.993, 0.841 V | met |
| tracking_long_delay, delay of the same fit (project) | 3 ns | 5.4, 3.8, 47.4 ns | not met: the boot node leaks about 3.3 nA at fast and the fit takes the resulting error as delay (doc/notes/sampling-switch-layout.md) |
| drawn sampling switch alone, extracted, tracking row (sar_bootstrap) | 0.5 LSB | 0.107, 0.152, 0.071 LSB; DRC clean; LVS open while the schematic keeps its estimated wire loads | met, LVS open |
| comparator noise (stretch, estimate from .noise) | 300 uV | 213, 162, 277 uV | met |
| calibrated_dnl (model, code boundaries from the measured weights) | 0.7 LSB | 0.20 to 0.58, 0.20 to 0.42, 0.29 to 0.50 LSB | met (doc/notes/model-linearity.md, section 8) |
| calibrated_inl (model) | 1.0 LSB | 0.27 to 0.55, 0.29 to 0.50, 0.31 to 0.55 LSB | met |
| sndr after weight measurement (model) | 57 dB | 58.87 to 59.98, 59.14 to 60.05, 58.66 to 59.50 dB | met |
| sndr_stretch (model) | 60 dB | as sndr | not met in 13 of 15 runs (stretch) |
| noise_budget and noise_budget_800, model SNDR with 750 and 800 uV comparator noise, array without mismatch (project, tt) | below 57 dB | 56.42 dB, 56.17 dB | met |
| wide_dnl, wide_inl, wide_sndr, mismatch four times the kit's (project, tt) | 0.7 LSB, 1.0 LSB, 57 dB | 0.52 to 0.97 LSB, 0.75 to 1.27 LSB, 54.82 to 57.95 dB | not met in sample 5 (DNL, INL, SNDR) and sample 1 (SNDR): in sample 5 the boundaries make a code of each of two values less than 0.2 LSB wide at the C1 transitions (doc/notes/model-linearity.md, section 8) |
| model_weight_error, estimate against the array's AC weights (project) | 0.25 LSB | 0.020 to 0.036, 0.014 to 0.064, 0.033 to 0.065 LSB | met |
| logic_bench, logic_reset (Icarus) | 0 failures, 0 unknowns | 0 failures, 0 unknowns | met |
| flow: setup and hold slack at slow and fast, route violations | 0 ns, 0 | setup 0.092 and 0.176 ns, hold 0.460 and 0.183 ns, 0 violations | met |
| conversion_time, falling CLK to DONE (project) | 700 ns | 153, 346, 92 ns | met |
| startup, DONE before the first sample (project) | 0 | 0, 0, 0 | met |
| test_sign_hold, TEST_SIGN edges while DONE is high (project) | 0 | 0, 0, 0 | met |
| conversion_cpu, weight_cpu, ngspice CPU seconds on one thread (project) | 1,500 s | 2,639 and 2,365, 4,006 and 3,907, 2,171 and 2,001 s (eight or more runs sharing eight cores) | not met, out of reach after three recorded attempts (doc/notes/whole-circuit-runs.md, timestep-stops.md, cpu-solver.md) |
| decision_lag, DECP settled before its latch's gate made_q[k] (project) | at least 0.3 ns | 0.69, 1.02, 0.52 ns | met |
| decision_hold, DECP still valid after made_q[k] rises (project) | at least 0.3 ns | 1.14, 1.94, 0.74 ns | met |
| loop_clkc_edges, ready loop on 0.5 ns BITCLK pulses (project) | 0 edges | 0, 0, 0 | met |
| reference_short, VREFP current with UP and DN high (project) | 10 nA | 0.00013, 0.000015, 0.0035 nA | met |
| bootstrap_stress, largest terminal-pair voltage (project) | 1.1 VDD | 1.073, 1.060, 1.056 VDD | met |
| aperture_delay, fitted sampling delay (project) | 3 ns | 0.82, 2.16, 0.93 ns | met |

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
`make large-input`, `make mismatch`, `make mismatch-offset`, `make crossings`, `make random-inputs`, `make full-scale` and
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
