# C4's release after the sampling edge

C4's bottom plates follow the inputs while tracking and move to VCM when RSTL
falls (design note on the full-scale reach). RSTL must fall only once both
sampling switches are off, or C4's move reaches top plates that are still
joined to their inputs.

## Failure

RSTL fell two kit delay cells after CLK, 0.67 ns at fast, while the sampling
switches' gates come down 1.2 ns (schematic) to 1.7 ns (drawn) after CLK at
the same corner. The bench of held DC inputs on the drawn switch
(sampling_dc, signoff/sar_bootstrap.toml: 25 inputs from -0.99 to +0.99 V
through 500 ohm a side, extracted switch and array, RSTL from the logic's own
path) held its inputs with an error of 2.096 LSB after a fit of gain and
offset at fast, against 0.5 LSB. The sine at 24 phases on the schematic switch
(tracking_phases, CLK high 9.45 us) gave 0.353 LSB at fast, under its limit
but almost three times the figure after the fix (signoff sim of 2026-12-25 on
commit 649ee6d with those benches).

## Cause

With a switch still on, C4's move from the input to VCM pushes charge through
the top plate back into the source, in an amount that follows the input, so
the held value bends: an odd, S-shaped error, larger on the drawn switch,
which turns off later than its schematic, and larger through a lower source
impedance. The error is set by the order of two edges, so only a bench that
takes RSTL from the logic shows it.

## Why the benches missed it

The tracking, tracking_long and droop decks drive RSTL from their own source
5 ns after the sampling edge, later than the logic made it. The conversion,
weight and full-scale benches take RSTL from the logic but run the schematic
switch, which turns off sooner, and their code error after best fit stayed
under its limits. The input_switch bench drives C4's path alone.

## Fix

RSTL now falls at the logic's release tap, eight sg13g2_dlygate4sd3_1 cells
after CLK, and CONV_EN and the measured capacitor's return in the test mode
follow at the start tap, two cells later, as before. The chain holds ten
delay cells (eleven with DONE's). The delay cells follow the MOSFET corner;
the switches' turn-off barely moves with it, so the least margin is at the
fast corners. A conversion starts about 2 to 3 ns later than before.

## Results

`signoff sim` of 2026-12-25 on commit 9ce288e; the release margin is RSTL's fall
less the later switch's turn-off (gate 0.2 V above the lower of its input and
plate), least over the samples.

| Row | Limit | Before (fast) | tt | slow | fast |
|---|---|---|---|---|---|
| sampling_dc, drawn switch (LSB) | 0.5 | 2.096 | 0.122 | 0.108 | 0.130 |
| its release margin (ns) | none | -1.05 | 1.25 | 2.10 | 0.72 |
| tracking_phases, schematic switch (LSB) | 0.5 | 0.353 | 0.101 | 0.074 | 0.161 |
| its release margin (ns) | none | -0.54 | 1.91 | 2.86 | 1.23 |
| RSTL after CLK (ns) | none | 0.67 | 2.96 | 3.94 | 2.44 |

At the crossings (benches/crossings.toml and benches/crossings_switch.toml,
the two benches alone, signoff sim of 2026-12-25; slow is in the table above):

| Row | fast_low | slow_bcs | fast_wcs |
|---|---|---|---|
| sampling_dc, drawn switch (LSB) | 0.078 | 0.113 | 0.074 |
| its release margin (ns) | 1.42 | 2.19 | 0.57 |
| tracking_phases, schematic switch (LSB) | 0.048 | 0.071 | 0.116 |
| its release margin (ns) | 2.07 | 2.94 | 1.17 |
| RSTL after CLK (ns) | 3.19 | 3.94 | 2.44 |

The least margin, 0.57 ns, is the drawn switch at fast_wcs, whose gate is
down 1.87 ns after CLK.

The sampling_dc row is met, but `signoff run signoff/sar_bootstrap.toml`
holds it open: a row of that drawn-switch configuration must hold on
extracted netlists alone, and the drivers, reset, comparator and logic path in
its bench have no layout yet. It stands in signoff/pending with its figures.

C4's move still settles before the first decision. In the first two
conversions of the conversion bench (hand runs of 2026-12-25, the deck cut to
2.5 us with C4's plates, RSTL, CONV_EN and CLKC written), RSTL falls 3.0, 4.0
and 2.5 ns after CLK at tt, slow and fast, CONV_EN rises 1.0, 1.4 and 0.8 ns
later and CLKC first rises 8.7, 14.0 and 6.4 ns after CLK, and C4's plates are
then within 0.01, 0.48 and 0.01 mV of VCM.

The whole circuit (`make whole-circuit` of 2026-12-25 on commit 9ce288e,
schematic blocks with the extracted array) converts its eight held inputs with
a code error of 0.433, 0.485 and 0.473 LSB after best fit at tt, slow and fast
(0.433, 0.485 and 0.693 before), reaches 1.048, 1.053 and 1.044 V, and
finishes 153, 346 and 92 ns after the falling CLK edge (151, 343 and 90 before).
Power at 100 kS/s is 2.314 uW at tt (2.280 before); the six more delay cells
add about 0.3 pJ a conversion and, at fast, 0.07 uW of leakage. The C1 weight
on transistors equals the model's at every corner (183.518, 184.135 and
182.772 LSB). The runs took 2,906, 4,204 and 2,438 CPU-s (conversion) and
2,846, 4,143 and 2,381 CPU-s (weight), six runs sharing eight cores with up to
four others. The full-scale, random-input, large-input and mismatch cases were
not run again on this circuit.

The logic bench passes (make logic-bench: 0 failures, 0 unknowns), and the
stock flow (make flow of 2026-12-25) places 221 cells with no route violation,
setup slack 0.092 and 0.176 ns and hold slack 0.460 and 0.183 ns at the slow
and fast Liberty corners; all eleven delay cells are tied to VDD and VSS in
the routed database.
