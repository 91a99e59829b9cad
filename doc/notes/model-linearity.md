# Corrected DNL of the model on the drawn array

## 1. Runs

The model bench (scripts/model_bench.py) ran through
`signoff sim signoff/ortolan.toml model model_noise model_wide --corner tt,slow,fast --samples 5 -j 3`
on 2026-12-23, with the comparator schematic and the extracted CDAC array. Each run takes
the array's capacitances from an AC run at its corner and sample, the comparator's offset and
.noise estimate from a run of the comparator alone, measures the weights with 256 pairs a
code, and gives DNL and INL from a ramp in steps of 1/32 LSB. The same bench ran once at tt
with `--schematic`, on the xschem netlist of the array.

| Array | Corner | Corrected DNL | Corrected INL | SNDR | SNDR, nominal weights |
|---|---|---|---|---|---|
| extracted | tt, 5 samples | 1.00 to 1.09 LSB | 0.71 to 0.81 LSB | 57.94 to 58.09 dB | 50.87 to 51.14 dB |
| extracted | slow, 5 samples | 1.00 LSB | 0.65 to 0.76 LSB | 58.18 to 58.28 dB | 51.52 to 51.79 dB |
| extracted | fast, 5 samples | 1.00 to 1.19 LSB | 0.71 to 0.78 LSB | 57.66 to 57.82 dB | 50.08 to 50.35 dB |
| schematic | tt, 5 samples | 0.25 to 0.37 LSB | 0.19 to 0.39 LSB | 60.13 to 60.70 dB | 60.13 to 60.70 dB |

The weights that the estimator finds agree with the array's own, from its AC run, within
0.026 to 0.057 LSB in every run.

## 2. Cause

The extracted array's LSB side weighs 8% more than C7 expects. At tt C8 to C11 read 8.66,
4.35, 2.16 and 1.11 LSB against C7's 16.1 LSB, with the weights scaled to the nominal sum.
Most of it is the 2.78 fF that the extraction finds between LSBP and TOPP, beside Ca of about
21 fF (design review row 43). The finest step of the converter is then 1.11 LSB. Correction
puts every code at its true level, but a 10-bit output code on a 1 LSB grid cannot be filled
by steps of 1.11 LSB, so about one code in nine gets no hits and the DNL reads -1. An ideal,
noiseless conversion on the drawn weights, reconstructed with the same weights, gives
1.09 LSB in Python, and 0 with nominal ratios. The coarser step also costs the corrected
SNDR about 2 dB against the schematic array.

The correction itself works. INL falls from 2.3 to 3.0 LSB with nominal weights to at most
0.81 LSB, and SNDR rises by about 7 dB.

## 3. Fix

The array must be redrawn so that every weight is within 0.2 LSB of nominal at its own
scale. That repair is open, and calibrated_dnl and wide_dnl stay on the pending list with
these figures until it is made. No change of the reconstruction can recover the missing
codes, because they are missing in the analog transfer.

## 4. Noise budget

With the comparator noise set to 750 uV (model_noise), SNDR falls to 55.35 to 55.93 dB at
the three corners, below the specification's 57 dB. So the budget of 650 uV for the
comparator binds, as design review rows 12 and 15 state.

## 5. Comparator offset range

The first CI run with the planted comparator fault (input pair at a tenth of its
width) stopped the model bench on 10 of 15 mismatch samples: the bisection for
the comparator's offset searched only +-10 mV, and the narrow pair's offsets
went beyond it, so the fault was not caught on the sndr row. The search now
spans +-80 mV in 13 steps, the same 19.5 uV resolution. With the fault applied
to a copy, the five tt samples then gave SNDR 56.38 to 56.63 dB, below 57 dB.

## 6. Weight estimate on the redrawn array

This section is the fourth attempt at calibrated_dnl, after the schematic array, the redrawn
array and the bridge coupling (note on the weights of the drawn CDAC array, sections 3 and 7).
The estimator of the specification's procedure was examined for the cause of the misses and was
left as it is, because no change of it holds the row (section 6.4).

### 6.1 Runs

The runs were made by `signoff sim signoff/ortolan.toml model --corner tt,slow,fast --samples 5
-j 1` and `signoff sim signoff/ortolan.toml model_wide --corner tt --samples 5 -j 1` on
2026-12-24, on commit 0eb8226 after `make all`. The table below gives each run's figures. The
weight error is the largest difference between the estimate and the array's weights from its AC
run. The last two columns are read from the run's own ramp, over the levels hit at least eight times
within 480 LSB of mid-scale. The first is the smallest distance of such a level from a code
boundary, with the array's weights. The second counts the levels that the estimate puts in
another code than the array's weights do.

| Corner | Sample | Corrected DNL (LSB) | DNL, nominal weights (LSB) | Corrected INL (LSB) | SNDR (dB) | Weight error (LSB) | Closest level to a boundary (LSB) | Levels moved |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.29 | 0.29 | 0.30 | 60.61 | 0.0430 | 0.288 | 0 |
| tt | 2 | 0.42 | 0.42 | 0.52 | 59.70 | 0.0578 | 0.020 | 0 |
| tt | 3 | 1.03 | 0.35 | 0.75 | 59.28 | 0.0556 | 0.020 | 64 |
| tt | 4 | 0.45 | 0.45 | 0.38 | 60.49 | 0.0412 | 0.192 | 0 |
| tt | 5 | 0.32 | 0.32 | 0.47 | 60.11 | 0.0776 | 0.082 | 0 |
| slow | 1 | 0.26 | 0.26 | 0.32 | 60.82 | 0.0604 | 0.281 | 0 |
| slow | 2 | 0.38 | 0.38 | 0.56 | 60.00 | 0.0383 | 0.035 | 0 |
| slow | 3 | 1.00 | 0.35 | 0.67 | 59.84 | 0.0355 | 0.011 | 24 |
| slow | 4 | 0.41 | 0.41 | 0.31 | 60.84 | 0.0539 | 0.197 | 0 |
| slow | 5 | 1.09 | 0.23 | 0.85 | 60.19 | 0.0587 | 0.090 | 16 |
| fast | 1 | 0.23 | 0.23 | 0.32 | 60.25 | 0.0571 | 0.290 | 0 |
| fast | 2 | 1.13 | 0.39 | 0.80 | 59.28 | 0.0371 | 0.021 | 21 |
| fast | 3 | 1.07 | 0.45 | 0.69 | 59.52 | 0.0313 | 0.027 | 13 |
| fast | 4 | 0.32 | 0.32 | 0.34 | 60.19 | 0.0336 | 0.185 | 0 |
| fast | 5 | 0.35 | 0.35 | 0.42 | 59.80 | 0.0705 | 0.076 | 0 |

The figures equal those of the earlier runs on the same drawing, and the row is not met in the
same five runs. The wide runs (every unit's mismatch four times the kit's) are given in the table
below, with the DNL of the same ramp reconstructed with the array's own weights.

| Sample | Corrected DNL (LSB) | DNL, array's weights (LSB) | DNL, nominal weights (LSB) | Corrected INL (LSB) | SNDR (dB) | Weight error (LSB) | Closest level to a boundary (LSB) | Levels moved |
|---|---|---|---|---|---|---|---|---|
| 1 | 1.00 | 1.12 | 0.58 | 0.68 | 58.47 | 0.0392 | 0.002 | 72 |
| 2 | 1.12 | 1.00 | 1.41 | 0.75 | 58.68 | 0.0341 | 0.010 | 44 |
| 3 | 0.83 | 1.03 | 0.99 | 0.58 | 58.78 | 0.0296 | 0.002 | 4 |
| 4 | 1.06 | 1.00 | 0.90 | 0.64 | 59.07 | 0.0407 | 0.002 | 56 |
| 5 | 1.12 | 1.09 | 0.90 | 0.68 | 58.34 | 0.0433 | 0.000 | 64 |

### 6.2 Cause of the misses

The output code is the whole part of the corrected value. With nominal weights every level
lies on the centre of a code. With the array's weights each run of levels lies off the centres
by the sum of the mismatch of the capacitors that it switches, and in six of the fifteen arrays
some levels lie within 0.011 to 0.035 LSB of a code boundary. In four of these six the estimate
moves such levels across the boundary. A whole run of levels then moves by one code, which leaves
a missing code at one end of the run and a doubled code at the other, and the DNL reads 1.00 to
1.13 LSB. In slow sample 5 the errors of C1 to C3 (low) and of C8 to C11 (high) add to 0.11 to
0.24 LSB at levels that lie 0.11 to 0.22 LSB from a boundary.

Exact weights do not hold the row either. An ideal, noiseless conversion of each array was run
in Python on its AC weights, over a ramp of 1/32 LSB steps, and reconstructed with the same
weights through scripts/linearity.py. At the arrays as drawn it passes, but a change of a single
capacitor by 0.01 LSB (slow sample 3) or 0.02 LSB (tt and fast sample 3), with C3, C5 or C6
lighter, takes its corrected DNL to 1.00 LSB. The table below gives the share of 200 arrays a
corner above 0.7 LSB in the same Python run, each weight drawn normally about the corner's five
samples with their spread. The draws are independent, although the units of the array share
their mismatch, so the shares are an estimate.

| Corner | Exact weights | Nominal weights |
|---|---|---|
| tt | 14% | 1% |
| slow | 9% | 0% |
| fast | 12% | 0% |

In the wide runs the array's own weights give 1.00 to 1.12 LSB in all five samples, so there
the limit is missed before any estimate.

### 6.3 Error of the estimate

The estimate errs through the quantization of each half. On the model's own halves, the
difference between the known input and the value reconstructed with the array's weights is
0.30 to 0.33 LSB rms, which is what a 1 LSB step with the model's comparator and sampling noise
gives. The record does not average it away. Every code sees the same 512 phases of one coherent
period, and every weight lies close to a whole number of LSB, so the halves of all codes share
much of their quantization error. A Python copy of the test mode (ideal conversions with each
run's weights, offset and noise) gives errors of up to 0.11 LSB on C1 without any noise, and the
seeds of the noise move each array's C1 error by only 0.01 to 0.03 LSB rms. Much of the error
is common to all codes, so after the sum is fixed it reads as the small capacitors high and the
large ones low (slow sample 5, tt sample 5).

The table below gives the error and the expected misses of that copy, with the sine's phase drawn
at random, six seeds for each of the fifteen arrays, and the DNL taken from each run's ramp. A
longer record at the same phases lowers the error slowly.

| Pairs a code | C1 error (LSB rms) | C2 error (LSB rms) | C8 to C11 error (LSB rms) | Expected misses of 15 |
|---|---|---|---|---|
| 256 | 0.044 | 0.027 | 0.014 | 3.8 |
| 1,024 | 0.036 | 0.022 | 0.010 | 3.2 |
| 4,096 | 0.027 | 0.017 | 0.007 | 1.3 |

An error drawn normally and independently on each weight gives 0.5, 2.3, 4.0 and 8.7 expected
misses of 15 at 0.005, 0.01, 0.02 and 0.04 LSB rms, on the same ramps.

### 6.4 Changes of the estimator examined

Each change below was applied to the stored codes of the fifteen runs and judged on each run's
own ramp. None holds the row, and the differences are of the size that the quantization error
moves from one array to the next.

| Change | Runs missing | Largest weight error (LSB) |
|---|---|---|
| None (sum of the weights fixed to the nominal sum) | 5 | 0.078 |
| Scale fitted to the nominal weights by least squares | 5 | 0.078 |
| Sum as one more equation of a direct solution of the moments | 6 | 0.098 |
| A common error of every code's difference solved with the weights | 4 | 0.144 |
| Only whole + - - + groups of two pairs kept | 6 | 0.093 |
| Halves within 2 LSB of the reach also dropped | 6 | 0.095 |
| Last decision left out of the differences | 6 | 0.193 |
| Last decision weighted by half of C11 | 5 | 0.075 |
| C1 from code 12 pairs alone | 5 | 0.112 |
| C1 from code 1 pairs alone | 6 | 0.091 |
| C1's pairs with opposite first decisions dropped | 6 | 0.085 |
| Least squares over every pair | 15 | 4.35 |

The scale cannot move the DNL, because scripts/linearity.py scales the weights to the nominal
sum before it reconstructs, and the fitted scale gave the same DNL in every run. In the code-12
record a run of pairs in reach can end with a pair whose partner in its + - - + group is out of
reach. The sine's slope is then not cancelled, and it moves C1's raw mean by up to 0.14 LSB.
Keeping whole groups only removes it, but did not lower the misses, because the error of
section 6.3 is larger. In the Python copy a pair whose outer half lies within 1 LSB of the reach
errs by about 0.2 LSB, of either sign, and fewer than 0.3% of the pairs do. Least squares over
every pair is biased, because the decisions of the small capacitors follow the quantization
error of their half.

### 6.5 Result

calibrated_dnl stays not met in 5 of 15 runs (1.00 to 1.13 LSB), and wide_dnl in all five (0.83
to 1.12 LSB). The estimator works at the quantization error of its record, and the row is missed
where the array puts ramp levels within that error of a code boundary. About one array in ten
misses with exact weights, and every wide array does, so no weight estimate can hold the 0.7 LSB
limit for every array with the output code taken as the whole part of the corrected value. The
tests of the estimator now also read the redrawn array's tt weights from a noisy record within
0.05 LSB, and within 0.02 LSB on the LSB side.

## 7. Code boundaries from the stored weights

This section is the fifth attempt at calibrated_dnl, and it meets the row.

### 7.1 Cause and change

Section 6 found the misses in the output code, not in the weights: with the code taken as the
whole part of the corrected value, a run of values that lies within the estimate's error of a
whole value crosses it, and a missing code appears beside a doubled one. A conversion's value
moves in steps of about 1 LSB, so the fractional parts of an array's values cover the whole
interval. A single offset added before the whole part was tried first, on the stored codes of
the fifteen runs of section 6: in every array some values stay within 0.005 to 0.30 LSB of a
boundary, the misses stayed, and two runs that met before missed.

The reconstruction now places each code boundary from the stored weights
(`boundaries` in scripts/linearity.py). An ideal conversion on the weights over a ramp of
1/64 LSB steps gives the values and, for each, the input below which the value is at most that
value. Each boundary sits halfway between two neighbouring values, so no value lies on one, and
within 2 LSB of its whole value. A first pass finds the least worst cost over all codes, the cost
of a code being the larger of its width error over 0.7 LSB and its boundary's distance from the
whole value over 1.0 LSB (the ratio of the specification's DNL and INL limits). A second pass
keeps every code within the larger of that cost and 0.8, and under that bound takes the least sum
of squared width errors and squared distances. With nominal weights every boundary is a whole
value, so the uncorrected figures do not change. The table costs about 0.1 s a weight set.

### 7.2 Runs

`signoff sim signoff/ortolan.toml model --corner tt|slow|fast --samples 5 -j 4` and `signoff sim
signoff/ortolan.toml model_wide model_noise --corner tt --samples 5 -j 4` on 2026-12-24, on the
tree of commit 6eae270. The weights, ramps and records equal those of section 6; only the output
codes differ.

| Corner | Sample | Corrected DNL (LSB) | Before (section 6) | Corrected INL (LSB) | Before | SNDR (dB) | Before |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.29 | 0.29 | 0.30 | 0.30 | 60.62 | 60.61 |
| tt | 2 | 0.42 | 0.42 | 0.52 | 0.52 | 59.70 | 59.70 |
| tt | 3 | 0.42 | 1.03 | 0.50 | 0.75 | 59.65 | 59.28 |
| tt | 4 | 0.48 | 0.45 | 0.38 | 0.38 | 60.49 | 60.49 |
| tt | 5 | 0.32 | 0.32 | 0.47 | 0.47 | 60.11 | 60.11 |
| slow | 1 | 0.26 | 0.26 | 0.32 | 0.32 | 60.82 | 60.82 |
| slow | 2 | 0.38 | 0.38 | 0.56 | 0.56 | 60.00 | 60.00 |
| slow | 3 | 0.35 | 1.00 | 0.51 | 0.67 | 59.89 | 59.84 |
| slow | 4 | 0.41 | 0.41 | 0.31 | 0.31 | 60.84 | 60.84 |
| slow | 5 | 0.23 | 1.09 | 0.41 | 0.85 | 60.38 | 60.19 |
| fast | 1 | 0.23 | 0.23 | 0.32 | 0.32 | 60.25 | 60.25 |
| fast | 2 | 0.39 | 1.13 | 0.54 | 0.80 | 59.34 | 59.28 |
| fast | 3 | 0.45 | 1.07 | 0.53 | 0.69 | 59.58 | 59.52 |
| fast | 4 | 0.32 | 0.32 | 0.34 | 0.34 | 60.19 | 60.19 |
| fast | 5 | 0.35 | 0.35 | 0.42 | 0.42 | 59.80 | 59.80 |

calibrated_dnl is met in all fifteen runs (0.23 to 0.48 LSB), calibrated_inl (0.30 to 0.56 LSB)
and sndr (59.34 to 60.84 dB) stay met. The model bench prints boundary_shift_lsb, the largest
distance of a boundary from its whole value on the value scale: 0.20 to 0.57 LSB.

With every unit's mismatch four times the kit's:

| Sample | Corrected DNL (LSB) | Before | Corrected INL (LSB) | Before | SNDR (dB) | Before | SNDR, nominal weights (dB) |
|---|---|---|---|---|---|---|---|
| 1 | 0.48 | 1.00 | 0.87 | 0.68 | 57.58 | 58.47 | 57.57 |
| 2 | 0.54 | 1.12 | 0.79 | 0.75 | 58.36 | 58.68 | 52.98 |
| 3 | 0.58 | 0.83 | 0.87 | 0.58 | 58.01 | 58.78 | 52.79 |
| 4 | 0.61 | 1.06 | 0.65 | 0.64 | 58.96 | 59.07 | 57.69 |
| 5 | 0.68 | 1.12 | 0.85 | 0.68 | 56.90 | 58.34 | 55.20 |

wide_dnl and wide_inl are met in all five. wide_sndr misses in sample 5 by 0.10 dB. On these
arrays values lie off their whole values by up to about 0.9 LSB, and whole-value boundaries miss
codes along the whole range (64 missing codes in an ideal ramp of sample 5). The boundaries that
take them away move runs of codes by up to 0.85 LSB, which raises the rms INL from 0.31 to 0.41
LSB in sample 5 and costs 1.4 dB of SNDR at 49.8 kHz. In that array no boundary set was found
that meets the DNL and the SNDR together: the first pass's least worst cost is 1.41, above the
0.8 that the second pass is given. Weighing the squared distances two and four times harder in
the second pass gave the same codes in that sample.

### 7.3 Noise budget

With 750 uV of comparator noise the array without mismatch gives 57.42 dB at tt (noise_budget,
not met) and the five mismatch samples 56.55 to 57.02 dB. With 800 uV, the design review's
figure for row 12, the array without mismatch gives 56.99 dB (noise_budget_800, met) and a run
of the five samples, outside the configuration, 56.09 to 56.63 dB (before the code boundaries,
which leave these arrays' codes nearly unchanged). The budget's arithmetic adds 564 uV of
quantization, 114 uV of kT/C noise and the comparator's noise in quadrature, which gives 56.99
dB at 750 uV. The model at 750 uV reads as 900 uV in all, so the comparator adds about 690 uV,
85% of its variance: a wrong decision near the end of a conversion, where the residue lies
within the noise of the threshold, errs by less than the noise. So 750 uV sits at the edge of
the budget, and the row can be met only by an array with more error, which the design does not
take.

### 7.4 Tests

tests/test_linearity.py checks that nominal weights give whole-value boundaries and the same
codes as the whole part, that C4 0.3 LSB heavy or light loses its missing code (1.0 LSB to at
most 0.35 LSB, INL at most 0.45 LSB), that C6 0.3 LSB heavy keeps every boundary within 1 LSB of
its whole value, that a well-matched array (C5 0.1 LSB off either way) keeps its DNL of 0.125
LSB, that the measured weights of wide sample 1 give at most 0.5 LSB DNL and 0.9 LSB INL on an
ideal ramp, and that garbled weights or boundaries fail. Mutants of the code were run against
these tests by hand: a boundary at a value instead of between two values, ramp inputs counted
twice, a boundary half an LSB off, a doubled SLACK, a doubled INL weight or halved DNL weight in
the first pass, and a second pass without the width term are caught; a first-pass width error
taken against 2 instead of 1 and a halved INL weight are not, because the second pass alone gives
the same codes on these cases.

## 8. Model with C4 on the inputs and the top-plate loads

Since C4's plates follow the inputs while tracking (doc/notes/full-scale-reach.md), the model
moves them the same way, and the model bench adds the load of the sampling switches, the
comparator and the top-level wiring to the four floating nodes (10.5 to 11.2 fF on each top
plate, 0.92 fF on each LSB-side node from the reset switches), measured as the weight bench
measures it. Its reach is 1.049, 1.053 and 1.044 V at tt, slow and fast, and its ramp runs to
1.0 V. A full-scale sine now spans 0.954 codes a LSB against 1.046 before, so every SNDR figure
falls by about 0.8 dB.

### 8.1 Runs

`signoff sim signoff/ortolan.toml model model_noise model_noise_800 model_wide --corner
tt,slow,fast` on 2026-12-25, on the tree of commit a463808, five samples a corner.

| Corner | Sample | Corrected DNL (LSB) | Corrected INL (LSB) | SNDR (dB) | SNDR, nominal weights (dB) |
|---|---|---|---|---|---|
| tt | 1 | 0.20 | 0.27 | 59.98 | 59.98 |
| tt | 2 | 0.58 | 0.55 | 58.87 | 58.87 |
| tt | 3 | 0.37 | 0.47 | 59.12 | 59.12 |
| tt | 4 | 0.37 | 0.39 | 59.64 | 59.64 |
| tt | 5 | 0.38 | 0.42 | 59.38 | 59.38 |
| slow | 1 | 0.20 | 0.29 | 60.05 | 60.05 |
| slow | 2 | 0.42 | 0.50 | 59.19 | 59.18 |
| slow | 3 | 0.36 | 0.47 | 59.14 | 59.14 |
| slow | 4 | 0.33 | 0.40 | 60.01 | 60.01 |
| slow | 5 | 0.23 | 0.39 | 59.70 | 59.70 |
| fast | 1 | 0.29 | 0.31 | 59.50 | 59.50 |
| fast | 2 | 0.50 | 0.55 | 58.66 | 58.66 |
| fast | 3 | 0.38 | 0.48 | 58.89 | 58.89 |
| fast | 4 | 0.49 | 0.39 | 59.38 | 59.38 |
| fast | 5 | 0.29 | 0.41 | 59.18 | 59.18 |

calibrated_dnl (0.20 to 0.58 LSB), calibrated_inl (0.27 to 0.55 LSB) and sndr (58.66 to 60.05
dB) are met in all fifteen runs. With 750 uV of comparator noise the array without mismatch gives
56.42 dB at tt, so noise_budget is now met, and with 800 uV 56.17 dB.

With every unit's mismatch four times the kit's, at tt:

| Sample | Corrected DNL (LSB) | Corrected INL (LSB) | SNDR (dB) | SNDR, nominal weights (dB) |
|---|---|---|---|---|
| 1 | 0.52 | 0.92 | 56.66 | 56.65 |
| 2 | 0.58 | 0.78 | 57.16 | 51.89 |
| 3 | 0.64 | 0.90 | 57.43 | 52.04 |
| 4 | 0.52 | 0.75 | 57.95 | 56.61 |
| 5 | 0.97 | 1.27 | 54.82 | 54.82 |

### 8.2 Sample 5 of the wider mismatch

In sample 5 each C1 transition leaves two values between neighbouring whole values that an
ideal ramp reaches over only 0.17 and 0.19 LSB of input, and the boundaries make each of them a
code (DNL -0.83 and -0.81 on the ideal ramp, -0.97 on the model's noisy one). Which grouping the
two passes of section 7 choose turns on weight differences of 0.02 to 0.03 LSB. The model's
weights differ from those of section 7 by that much, mostly because the LSB-side node now
carries the reset switches' 0.92 fF, which makes the LSB side 0.27% lighter. On the ramps of this
run and of section 7, boundaries from section 7's exact weights give 0.68 and 0.70 LSB, and
boundaries from this run's exact weights 0.90 and 0.97 LSB. wide_dnl and wide_inl therefore miss
in sample 5 (pending with this cause), and wide_sndr misses in samples 5 and 1, the latter by the
0.8 dB that every SNDR figure lost.
