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

The table below lists the specification's rows as last run. Every figure comes from the
schematic (transistors with estimated wire loads) unless it says otherwise, and names the run
that made it. `signoff run` with the configuration in signoff/ gives the current verdict, and
signoff/pending lists every row that is not met yet.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| conversion_tt | 2 LSB | see below | schematic, `signoff sim signoff/ortolan.toml conversion --corner tt` |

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
