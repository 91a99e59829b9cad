# Weights of the drawn CDAC array

## 1. Design

The conversion rows reconstruct with nominal weights, so the drawn array must give the nominal
weights up to one common gain. Every unit couples to its top node through its MIM capacitor and
through wiring, that is the TopMetal1 strap over the edge of its Metal5 plate, the plates beside
it and its Metal4 track. A wiring share that is the same for every capacitor only scales the gain,
which the best fit removes. A share that differs from one capacitor to the next moves single
weights. On the LSB side every weight follows the share of Ca in the LSB node, and any stray
between LSBP and TOPP acts as part of Ca.

The array is drawn by layout/cdac_array.tcl. Each side holds 8 columns on a 5.6 um pitch and
6 rows on a 5.2 um pitch, with the two LSB rows 6.2 um further from the MSB rows (section 7).
A Metal5 fence on VSS, 0.24 um wide, stands in every gap between two columns and beside the
first and last column, and is joined to the dummy ring above and below.
The straps are 1.64 um wide (the TopMetal1 minimum), and each row's Metal4 tracks lie 1.74 um
and 2.25 um from the row's centre, outside the straps' shadow. A row with a fifth net puts it
1.23 um from the centre and gives that track to its largest capacitor. Ca (3.73 um square) sits
inward of column 7 on row 3, between the TOPP spine and the inner fence. Its bottom plate reaches
the spine through a Metal5 tab and a TopVia1 cut, and row 3's strap runs on to its top plate. The
site that Ca held before (row 4, column 0) holds V, a dummy with both plates on VSS.

The table below gives the placement of side P, with column 0 outermost and row 5 at the top. D is
the LSB-side dummy on VCM.

| Row | Col 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 5 | C1 | C3 | C2 | C1 | C6 | C2 | C1 | C3 |
| 4 | V | C1 | C2 | C1 | C4 | C4 | C5 | C1 |
| 3 | D | C8 | C8 | C9 | C10 | C8 | C8 | C9 |
| 2 | C9 | C8 | C8 | C10 | C9 | C8 | C8 | C11 |
| 1 | C1 | C5 | C4 | C2 | C1 | C2 | C1 | C7 |
| 0 | C3 | C1 | C2 | C6 | C1 | C2 | C3 | C1 |

Each site's mirror through the centre of its side holds the same capacitor, except the split
pairs C2 with C4, C11 with D, and C7 with V.

## 2. Cause of the earlier weights

On the earlier drawing the extracted array was 8.4% heavy on its LSB side and C3 was 0.65 LSB
heavy, scaled to C7 = 16 LSB, at every corner. The couplings of each unit were found on a copy of
the drawing in which every unit's Metal5 plate carried its own label and no Via4 cut was drawn.
The copy was flattened and extracted by Magic with the commands that signoff uses. The table below
gives the wiring coupling of each MSB net to TOPP on that copy, side P.

| Net | Units | Coupling (fF) | Share of the net's MIM |
|---|---|---|---|
| BP1 | 12 | 6.61 | 2.76% |
| BP2 | 7 | 3.59 | 2.56% |
| BP3 | 4 | 3.17 | 3.96% |
| BP4 | 3 | 1.69 | 2.82% |
| BP5 | 2 | 1.31 | 3.27% |
| BP6 | 2 | 0.95 | 2.37% |
| BP7 | 1 | 0.59 | 2.93% |

A unit inside a row coupled 0.445 fF. The C3 unit beside Ca coupled 1.56 fF and the C1 unit beside
Ca 1.08 fF, because Ca's bottom plate is TOPP on Metal5, 0.34 um from theirs, and its Metal5 tab
ran up beside the C3 unit to the row-5 strap. The tracks added 0.05 to 0.58 fF a net, through
the 0.4 um gaps between plates under the 3.2 um straps. On the LSB side, the extraction found
2.78 fF between LSBP and TOPP beside Ca of 16/15 Cu (21.3 fF).

## 3. Fix

Ca left the MSB rows, so no bottom plate lies beside TOPP metal other than its own straps. The
fences take the field of the straps at every gap, the narrow straps and the tracks outside their
shadow keep the tracks off TOPP, and every unit sees the same plates beside it. The unit beside V
on row 5 loses the coupling to a TOPP row below it, so that site and its mirror hold C1 and C3
moved to column 1 of row 5 and column 6 of row 0. On the same kind of copy of the new drawing, the
wiring share is 2.20 to 2.26% for every MSB net, within 0.03 fF of a common share on every net.
The stray between LSBP and TOPP fell to 1.75 fF. Most of what remains lies between the LSB rows
and the MSB rows next to them, because a trial with those two gaps 2 um wider gave 0.66 fF. Ca was
then drawn 1 fF under 16/15 Cu, at 3.63 um, which sets the LSB side on C7 at tt.

The spines stand 4.0 um apart instead of 1.7 um, which takes the TOPP-to-TOPN coupling from
3.2 fF to 1.5 fF, and the ring rows stand 2.5 um further out, because the fences add to the
top-plate parasitic.

## 4. Weights

The weights below are the differential weights (the mean of the two sides, which agree to the
fourth digit) in LSB. The earlier drawing is commit 530b7af, run by `signoff sim
signoff/cdac_array.toml cdac_weights --corner tt,slow,fast` on 2026-12-24. The redrawn array is
from `signoff run signoff/cdac_array.toml` of 2026-12-24, which ended with `SIGNOFF PASS
cdac_array: 6 passed; not applicable: lef, rebuilt, goals`.

| Weight | Nominal | Before tt | Before slow | Before fast | After tt | After slow | After fast |
|---|---|---|---|---|---|---|---|
| cdac_w1 | 192 | 185.855 | 186.368 | 185.238 | 186.867 | 187.322 | 186.318 |
| cdac_w2 | 112 | 108.211 | 108.527 | 107.830 | 109.012 | 109.277 | 108.693 |
| cdac_w3 | 64 | 62.674 | 62.785 | 62.541 | 62.310 | 62.460 | 62.129 |
| cdac_w4 | 48 | 46.494 | 46.620 | 46.343 | 46.725 | 46.838 | 46.589 |
| cdac_w5 | 32 | 31.132 | 31.204 | 31.045 | 31.148 | 31.224 | 31.057 |
| cdac_w6 | 32 | 30.858 | 30.953 | 30.743 | 31.146 | 31.222 | 31.055 |
| cdac_w7 | 16 | 15.511 | 15.551 | 15.461 | 15.582 | 15.619 | 15.537 |
| cdac_w8 | 8 | 8.408 | 8.376 | 8.447 | 7.797 | 7.786 | 7.811 |
| cdac_w9 | 4 | 4.230 | 4.211 | 4.252 | 3.904 | 3.898 | 3.912 |
| cdac_w10 | 2 | 2.104 | 2.096 | 2.114 | 1.950 | 1.947 | 1.953 |
| cdac_w11 | 1 | 1.076 | 1.070 | 1.083 | 0.977 | 0.975 | 0.979 |
| weight_error_lsb | 0.2 (plan) | 0.706 | 0.646 | 0.780 | 0.018 | 0.020 | 0.048 |
| sweep_error_lsb | 1.5 (project) | 3.146 | 2.869 | 3.415 | 0.561 | 0.560 | 0.633 |

The weight error is the largest distance from nominal with the weights scaled by their
least-squares gain onto the nominal set (scripts/sweep_error.py). Scaled to C7 = 16 LSB instead,
the redrawn array's worst weight is C1, 0.118, 0.109 and 0.131 LSB light at tt, slow and fast.
The sweep error is the worst code error of an ideal conversion on the weights, with the decision
rule of the logic, over inputs of -0.93 to +0.93 V in steps of at most 1/16 LSB, reconstructed with
nominal weights after a best fit of gain and offset. Nominal weights give about 0.5 LSB, the
quantization error. The cdac_weights bench prints both figures, and the project row sweep_error
of signoff/cdac_array.toml holds the second to 1.5 LSB. The earlier drawing's figures were
computed by `python3 scripts/sweep_error.py` from its printed weights, because its bench did not
print them.

The LSB side moves against the MSB side over the corners by about 0.8%, from C8 0.020 LSB light at
slow to 0.048 LSB heavy at fast at the least-squares scale. A spread of this kind is expected of
the stray between LSBP and TOPP, because it does not scale with the MIM corner as Ca does.

## 5. Other figures of the array

The table below compares the two drawings' other figures from the same runs. Bottom-plate wiring
is all the wiring capacitance of the net in the extracted netlist at tt.

| Figure | Before (tt, slow, fast) | After (tt, slow, fast) |
|---|---|---|
| C_T (fF) | 660.9, 723.0, 598.8 | 654.9, 716.9, 592.9 |
| Top-plate parasitic (fF, share of C_T) | 15.88, 2.40%, 2.20%, 2.65% | 16.17, 2.47%, 2.25%, 2.73% |
| LSB-node parasitic (fF, share of 16 Cu) | 2.99, 0.91%, 0.83%, 1.01% | 4.47, 1.37%, 1.25%, 1.51% |
| Bridge with its strays (Cu) | 1.178, 1.168, 1.190 | 1.080, 1.074, 1.086 |
| shortfall_lsb | 0.076, 0.070, 0.083 | 0.000, 0.013, 0.000 |
| Sum of the weights (LSB) | 496.6, 497.8, 495.1 | 497.4, 498.6, 496.0 |
| Bottom-plate wiring, BP1 and BP7 (fF) | 69.1, 11.8 | 99.4, 25.7 |
| Cell | 131.9 um by 53.6 um, 7,069.8 um2 | 147.5 um by 58.6 um, 8,643.5 um2 |

The fences and the longer rows add to every bottom plate's wiring, most of it to VSS. The planted
fault (tests/cases/fault_layout_c9_dummy.patch, moved to the new lines of the script) was caught
by spec:shortfall with 0.94 to 0.99 LSB in the same run.

## 6. Benches on the redrawn array

These runs were made with `signoff sim signoff/ortolan.toml BENCH` on 2026-12-24 on the redrawn
array, with the decks as they stood in the tree. The model ran five fixed-seed samples a corner.

| Bench | Corner | Figure |
|---|---|---|
| settling | tt | 0.0236 LSB |
| settling | slow | stopped at 1.222 us, timestep too small at vrefp |
| droop | fast | 0.270 LSB |
| tracking | slow, fast | 0.0809, 0.0845 LSB sampled error |
| model, corrected DNL | tt, slow, fast | 0.25 to 0.39, 0.23 to 0.41, 0.29 to 1.00 LSB |
| model, corrected INL | tt, slow, fast | 0.33 to 0.43, 0.32 to 0.43, 0.37 to 0.78 LSB |
| model, SNDR after weight measurement | tt, slow, fast | 59.79 to 60.63, 59.91 to 60.70, 59.39 to 60.14 dB |
| model, weight estimate against the AC weights | tt, slow, fast | 0.0265 to 0.1385, 0.0210 to 0.0595, 0.0266 to 0.0705 LSB |

The settling deck at slow stops at 1.222 us, after its measures (the MSB cycle at 1.007 us, the
third comparison at 1.046 us). The earlier drawing runs to the deck's end at 1.4 us and gives
0.0080 LSB. A copy of the deck that ends its transient at 1.1 us ran to the end on the redrawn
array and gave 0.0082 LSB. The earlier drawing's figure is from a copy of signoff/ortolan.toml
that names the earlier GDS and netlist.

In 13 of the 15 model samples the corrected DNL, INL and SNDR equal those with nominal weights.
In two samples at fast the corrected DNL is 1.00 LSB while the DNL with nominal weights is 0.39
and 0.32 LSB. The top capacitance of the model is 672 fF at tt.

## 7. LSB side over the corners

The LSB side's share is the sum of cdac_w8 to cdac_w11 with the eleven weights scaled to 511 LSB,
against 15 LSB. On the drawing of section 3 it moved by 0.84% between the slow and fast corners,
because the extraction held 1.75 fF between LSBP and TOPP beside Ca. That capacitance is wiring,
so it does not follow the MIM corner as Ca does. Its parts were found on a copy of the drawing in
which the straps of rows 1 and 4 were cut from the spine and Ca's Metal5 tab lost its TopVia1 cut,
each piece under its own label, flattened and extracted with the commands that signoff uses. The
table below gives them for side P. The bottom plates of C8 to C11 held 0.054 fF to TOPP together.

| Part of TOPP | Coupling to LSBP (fF) |
|---|---|
| Row 1, strap and units | 0.55 |
| Row 4, strap and units | 0.54 |
| Ca's bottom plate and tab | 0.33 |
| Spine, rows 0 and 5 | 0.33 |

The row parts couple the TopMetal1 plates of the units in rows 1 and 4 to those of rows 2 and 3,
7.2 um away. The kit's extraction rules count side coupling up to 8 um (sidehalo), and the two
parts were 0.50 and 0.44 fF with the LSB rows 5.9 um further off and zero with them 6.0 um further
off. The LSB rows now stand 6.2 um further off, which puts 8.2 um between the plates and adds
2.0 um to the cell's height. Ca was then set to 3.73 um, which centres the share at tt.

The other two parts were kept. The LSB node carries a fixed capacitance of its own, that is the
plates' perimeter terms, the wiring of C8 to C11 and 5.6 fF to VSS and the substrate. It lightens
the LSB side at fast, where the MIM area capacitance is smallest, and a fixed part of the bridge
of about the same share balances it. On the new extraction, with the netlist's coupling between
LSBP and TOPP set to zero the share moved by 0.65% between slow and fast, and with 0.35 fF, about
Ca's own part, it moved by 0.38%. With the 0.68 fF that remains it moves by 0.12%.

The table below compares the share and the array's figures before and after. Before is
`signoff sim signoff/cdac_array.toml cdac_weights --corner tt,slow,fast` of 2026-12-24 on the
drawing of commit ea2ac1c, and after is the same command on the new drawing.

| Figure | Before (tt, slow, fast) | After (tt, slow, fast) |
|---|---|---|
| LSB-side share | +0.18%, -0.20%, +0.64% | -0.06%, 0.00%, -0.12% |
| Coupling between LSBP and TOPP besides Ca (fF) | 1.75 | 0.68 |
| Bridge with its strays (Cu) | 1.080, 1.074, 1.086 | 1.082, 1.081, 1.083 |
| weight_error_lsb | 0.018, 0.020, 0.048 | 0.018, 0.017, 0.020 |
| sweep_error_lsb | 0.561, 0.560, 0.633 | 0.541, 0.538, 0.552 |
| shortfall_lsb | 0.000, 0.013, 0.000 | 0.000, 0.000, 0.000 |
| Top-plate parasitic (fF, share of C_T) | 16.17, 2.47%, 2.25%, 2.73% | 17.58, 2.68%, 2.45%, 2.97% |
| LSB-node parasitic (fF, share of 16 Cu) | 4.47, 1.37%, 1.25%, 1.51% | 5.57, 1.70%, 1.55%, 1.88% |
| Cell | 147.5 um by 58.6 um, 8,643.5 um2 | 147.5 um by 60.6 um, 8,938.5 um2 |

The field that the rows' plates sent to the LSB rows now ends mostly on the substrate, so the
top-plate parasitic grew by 1.4 fF and is 0.2 fF under 3% of C_T at fast. The coupling that the
plates keep beyond 8 um is not in these figures.

The new weights are given in the table below in LSB, from the same run.

| Weight | Nominal | tt | slow | fast |
|---|---|---|---|---|
| cdac_w1 | 192 | 186.441 | 186.907 | 185.881 |
| cdac_w2 | 112 | 108.764 | 109.035 | 108.437 |
| cdac_w3 | 64 | 62.168 | 62.321 | 61.983 |
| cdac_w4 | 48 | 46.618 | 46.734 | 46.479 |
| cdac_w5 | 32 | 31.077 | 31.154 | 30.984 |
| cdac_w6 | 32 | 31.075 | 31.152 | 30.982 |
| cdac_w7 | 16 | 15.546 | 15.584 | 15.501 |
| cdac_w8 | 8 | 7.760 | 7.784 | 7.731 |
| cdac_w9 | 4 | 3.886 | 3.897 | 3.872 |
| cdac_w10 | 2 | 1.940 | 1.946 | 1.933 |
| cdac_w11 | 1 | 0.973 | 0.975 | 0.969 |

`signoff run signoff/cdac_array.toml` on the new drawing ended with `SIGNOFF PASS cdac_array:
6 passed; not applicable: lef, rebuilt, goals`. The planted fault was caught by spec:shortfall
with 0.95 to 0.96 LSB.

The model was run by `signoff sim signoff/ortolan.toml model --corner tt,slow,fast --samples 5`
on the new drawing after `make all`. The table below gives each sample's figures, with the DNL of
the same ramp reconstructed with nominal weights beside the corrected one.

| Corner | Sample | Corrected DNL (LSB) | DNL, nominal weights (LSB) | Corrected INL (LSB) | SNDR (dB) |
|---|---|---|---|---|---|
| tt | 1 | 0.29 | 0.29 | 0.30 | 60.61 |
| tt | 2 | 0.42 | 0.42 | 0.52 | 59.70 |
| tt | 3 | 1.03 | 0.35 | 0.75 | 59.28 |
| tt | 4 | 0.45 | 0.45 | 0.38 | 60.49 |
| tt | 5 | 0.32 | 0.32 | 0.47 | 60.11 |
| slow | 1 | 0.26 | 0.26 | 0.32 | 60.82 |
| slow | 2 | 0.38 | 0.38 | 0.56 | 60.00 |
| slow | 3 | 1.00 | 0.35 | 0.67 | 59.84 |
| slow | 4 | 0.41 | 0.41 | 0.31 | 60.84 |
| slow | 5 | 1.09 | 0.23 | 0.85 | 60.19 |
| fast | 1 | 0.23 | 0.23 | 0.32 | 60.25 |
| fast | 2 | 1.13 | 0.39 | 0.80 | 59.28 |
| fast | 3 | 1.07 | 0.45 | 0.69 | 59.52 |
| fast | 4 | 0.32 | 0.32 | 0.34 | 60.19 |
| fast | 5 | 0.35 | 0.35 | 0.42 | 59.80 |

The corrected DNL misses the 0.7 LSB limit in five samples, at every corner, although the LSB
side no longer moves. The ramps of every sample were reconstructed again with the run's drawn
weights (drawn_cK_lsb) in place of the measured ones, through scripts/linearity.py. The drawn
weights give the DNL of nominal weights in every sample. The corrected DNL misses in exactly the
samples where the measured weights move the value of some conversion of the ramp by more than
half an LSB from its value with nominal weights (0.53 to 0.57 LSB, against 0.21 to 0.49 LSB in
the other ten). A code boundary lies half an LSB from each nominal value, so there some levels
cross into the next code while their neighbours do not, and each missing code has a doubled code
two to eight codes away. The fast run of section 6 shows the same, with 0.54 and 0.61 LSB in its two missing
samples. The misses therefore follow the errors of the weight estimate on top of the kit's
mismatch, and the array's LSB-side share was not their cause.

## 8. Open items

- The settling deck at slow stops after its measures on the redrawn array, as above.
- The whole-circuit conversion and weight benches were not run on the redrawn array.
- Five of the fifteen model samples miss the corrected DNL limit, through the errors of the
  measured weights (section 7).
- Mismatch was not simulated in the array's own configuration.
- The benches of section 6 other than the model were not run on the drawing of section 7.
