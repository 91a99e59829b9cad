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

The table below gives the specification's rows and the project's own rows. Every figure is from
the schematic (transistors with junction areas and estimated wire loads), from `signoff sim
signoff/ortolan.toml BENCH --corner tt,slow,fast` runs of 2026-12-23 on the committed design; no
block is drawn yet and the model is not built. signoff/pending gives the reason for every row that
is not met.

| Row | Limit | Figure (tt, slow, fast) | Status |
|---|---|---|---|
| conversion_tt, conversion, power | 2 LSB, 4 LSB, 15 uW | none | not measured: the whole-circuit runs stop on 'timestep too small' (a NaN in ngspice's Newton solution), at tt in the second conversion |
| weight, C1 against the model procedure | 0.5 LSB | none | not measured: the test-mode run stops the same way |
| settling at slow | 0.5 LSB | 0.0085 LSB | met |
| droop at fast, from the sampling edge through a conversion | 0.5 LSB | 0.282 LSB | met |
| tracking, 50 kHz full-scale sine | 0.5 LSB | 0.031, 0.079, 0.096 LSB | met |
| comparator noise (stretch, estimate from .noise) | 300 uV | 213, 162, 277 uV | met |
| decision_lag, BITCLK after DECP settles (project) | at least 0.3 ns | 0.68, 0.89, 0.58 ns | met |
| decision_hold, DECP after the register clock (project) | at least 0.3 ns | 0.82, 1.70, 0.57 ns | met |
| reference_short, VREFP current with UP and DN high (project) | 10 nA | 0.00013, 0.000015, 0.0035 nA | met |
| bootstrap_stress, largest terminal-pair voltage (project) | 1.1 VDD | 1.072, 1.060, 1.054 VDD | met |
| aperture_delay, fitted sampling delay (project) | 3 ns | 0.84, 2.08, 0.86 ns | met |
| conversion_time, conversion_cpu, weight_cpu, startup, test_sign_hold (project) | 700 ns, 1,500 s, 1,500 s, 0, 0 | none | not measured with the whole-circuit runs |
| calibrated DNL, INL, SNDR (model) | 0.7 LSB, 1.0 LSB, 57 dB | none | model not built |
| logic bench, reset test, flow | 0 failures, 0 unknowns, 0 ns slack | none | not built |

## Set-up and use

The project needs the tools of this machine kind: ngspice, xschem, Yosys, Icarus Verilog, the IHP
SG13G2 kit under PDK_ROOT, Python 3 with numpy, and `signoff`, the project's sign-off command.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failing item is on the pending list.

On a fresh machine two commands do all set-up. This one builds the netlists and the logic and
runs the main job, a conversion of nine held inputs on transistors at the typical corner:

    make conversion

This one passes the tests of the measurement scripts:

    make test

`.ci/run` builds everything, runs the tests and runs `signoff run signoff/ortolan.toml` whole.
The whole-circuit conversion and weight runs need more CPU time than CI gives their benches, so
in CI they end on their time-out and stay on the pending list. `make whole-circuit` runs both
benches at tt, slow and fast with eight times the time-out, and `make conversion` runs the
conversion at tt the same way.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic per analog block, the project symbols and xschemrc |
| spice/ | the hand-written top level, ortolan_sar.spice |
| rtl/, flow/ | conversion control in SystemVerilog and its Yosys script |
| benches/ | ngspice decks, one per row |
| scripts/, tests/ | reconstruction, fits and bench post-processing, with their tests |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
