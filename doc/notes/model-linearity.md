# Corrected DNL of the model on the drawn array

## Runs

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

## Cause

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

## Fix

The array must be redrawn so that every weight is within 0.2 LSB of nominal at its own
scale. That repair is open, and calibrated_dnl and wide_dnl stay on the pending list with
these figures until it is made. No change of the reconstruction can recover the missing
codes, because they are missing in the analog transfer.

## Noise budget

With the comparator noise set to 750 uV (model_noise), SNDR falls to 55.35 to 55.93 dB at
the three corners, below the specification's 57 dB. So the budget of 650 uV for the
comparator binds, as design review rows 12 and 15 state.

## Comparator offset range

The first CI run with the planted comparator fault (input pair at a tenth of its
width) stopped the model bench on 10 of 15 mismatch samples: the bisection for
the comparator's offset searched only +-10 mV, and the narrow pair's offsets
went beyond it, so the fault was not caught on the sndr row. The search now
spans +-80 mV in 13 steps, the same 19.5 uV resolution. With the fault applied
to a copy, the five tt samples then gave SNDR 56.38 to 56.63 dB, below 57 dB.
