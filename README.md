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
                                 │   cdac_array │   ┌────────────┐ XP,XN ┌────────────┐ BITCLK
 VINN ──[sar_bootstrap]── TOPN ──┤  (C1..C11,   ├──>│ comparator ├──────>│ ready_loop ├───────┐
                                 │   Ca, dummy) │   └─────▲──────┘       └─────▲──────┘       │
                  22 bottom plates ▲  LSBP/LSBN ▲         │ CLKC   DECP        │ CONV_EN      │
            cdac_switch x22 ───────┘ cdac_reset ┘         └────────────────────┴──── sar_logic ┘
            (VREFP / VCM / VREFN)                       CLK RST_N TEST_EN TEST_CAP ──> DOUT DONE TEST_SIGN
```

## Results

The table below gives the specification's rows as measured by the whole `signoff run
signoff/ortolan.toml` in `.ci/run` on 2026-12-22. Every figure is from the schematic
(transistors with junction areas and estimated wire loads); no block is drawn yet and the model
is not built. signoff/pending gives the reason for every row that is not met.

| Row | Limit | Figure | Status |
|---|---|---|---|
| conversion_tt, code error at tt | 2 LSB | 122.7 LSB | missed: decision capture race at large inputs |
| conversion, every corner | 4 LSB | no value at slow and fast | the runs stop on 'timestep too small' |
| power at tt, 100 kS/s | 15 uW | 85.8 uW (VDD 1.89, VREFP 83.9, VCM 0.003) | missed: VREFP to VREFN current after the start-up conversion |
| weight, C1 against the model procedure | 0.5 LSB | 0.125 LSB at fast; no value at tt and slow | tt and slow runs stop on 'timestep too small' |
| settling at slow | 0.5 LSB | 5.1e-6 LSB | met |
| droop at fast | 0.5 LSB | 0.0024 LSB | met |
| tracking, every corner | 0.5 LSB | 1.01 tt, 0.86 slow, 3.02 fast | missed |
| comparator noise (stretch, estimate from .noise) | 300 uV | 162 slow to 277 fast | met |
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
