# Full-scale reach

The input is sampled on the top plates of the CDAC, except on C4, whose
plates follow the inputs while tracking and move to VCM after the sample. The
array's steps are divided by the whole top-plate capacitance C_N, but the
sampled input only by C_N less C4, so the array reaches about 1.05 V, beyond
the 2.0 Vpp full scale.

## Failure

With every bottom plate at VCM while tracking, the conversion bench fitted
1.046, 1.042 and 1.050 codes per LSB at tt, slow and fast, so the nominal
reconstruction reached its end codes at 0.955, 0.958 and 0.952 V (signoff sim
of the conversion bench on 2026-12-25 on commit 4960d38, schematic blocks
with the extracted array). Every input from there to the pins' limits
of 1.0 V returned an end code. The bench's inputs stayed within 0.93 V, its
reach had no limit, and the overrange bench took 1.0 V as beyond the reach,
so no row saw it.

## Cause

Sampled on the top plates with every bottom plate at VCM, each side holds
(VIN - VCM) on all of C_N. A decision moves a capacitor's plates by half the
reference step, so the array can move the top plates by at most the switched
capacitance over C_N times the step. That reaches full scale only if C_N holds
nothing but the switched units, and the nominal weights (511.5 LSB in all)
leave no margin. C_N also holds the LSB-side dummy, the array's wiring (2.45
to 2.97% of C_T) and 10.9 fF a side of sampling switch, comparator and
top-level wiring, which took 4.2 to 4.8% off the reach. More units do not
help, because a unit adds to C_N as much as to the switched sum.

## Fix

The bottom-plate driver of C4 (cdac_input_switch) has a transmission gate from
its side's input to the plates. While the LSB-node reset (RSTL) is high and
neither UP nor DN is, the gate is closed and the VCM switch is held off, its
weak pull-up cut so that nothing fights. RSTL falls eight delay cells after
CLK, once the sampling switches are off, and the plates move from the input to
VCM with the top plates already floating (design note on C4's release). The sampled charge is then
(C_N - C4)(VIN - VCM) while every step is still divided by C_N, so every weight
referred to the input grows by C_N / (C_N - C4), and the reach becomes the
switched capacitance over C_N - C4 times the step.

C4 takes 3 of the 32 Cu. Two units (C5 or C6) would give about 1.01 V at fast,
which a few millivolts of comparator offset take away, and four (C3) about
1.08 V with a wider code. The nominal weights are unchanged, so a code is the
array's step, 1.05 LSB of the 2.0 Vpp full scale (2.05 mV at tt). Full scale
spans about 975 codes. Against codes of exactly 1 LSB that costs about 0.4 dB
of SNDR, and against the earlier circuit, whose shorter reach gave 1.046 codes
a LSB, about 0.8 dB.

The move of C4's plates, up to 23 LSB at the top plates at full scale, has
settled before the first decision (design note on C4's release). In the test
mode C4's own code holds C4 on its reference while tracking. Its pairs then
carry the input unscaled, alike in both halves, so the pair difference is
still twice the weight.

The real-number model moves C4's plates the same way, and the model bench
adds the load of the sampling switches, the comparator and the top-level
wiring to the array's top nodes, measured as the weight bench measures it, so
the model's reach is the circuit's.

The drawn array is unchanged: C4 keeps its units and wiring, and the new path
is in C4's bottom-plate driver, which, like the other drivers, is a schematic
cell. The extracted array of CI is therefore the same extraction as before.

## Results

Block benches and the whole circuit, `signoff sim` of 2026-12-25 on commit
a463808, schematic blocks with the extracted array:

| Row | Limit | Before (4960d38) | After |
|---|---|---|---|
| reach, tt, slow, fast | at least 1.0 V | 0.955, 0.958, 0.952 V | 1.048, 1.053, 1.044 V |
| best-fit gain, tt, slow, fast | none | 1.046, 1.042, 1.050 codes a LSB | 0.953, 0.949, 0.957 codes a LSB |
| conversion code error, tt, slow, fast | 2 LSB (tt), 4 LSB | 0.433, 0.622, 0.611 LSB | 0.433, 0.485, 0.693 LSB |
| codes at the pins' limits against the line, tt, fast (make full-scale) | 2 LSB (tt), 4 LSB | end codes, about 24 LSB off | 0.657, 1.085 LSB |
| C1 weight, transistors against the model | 0.5 LSB | 0.000 LSB at every corner | 0.000 LSB at every corner |
| settling at slow | 0.5 LSB | 0.0225 LSB at 0.9 V | 0.0257 LSB at 1.0 V |
| droop at fast | 0.5 LSB | 0.269 LSB, inputs at 0.93 V | 0.221 LSB, inputs at 1.0 V |
| tracking, tt, slow, fast | 0.5 LSB | 0.031, 0.081, 0.084 LSB | 0.042, 0.061, 0.094 LSB |
| power at tt | 15 uW | 2.258 uW | 2.280 uW |
| model reach, tt, slow, fast | none | not computed | 1.049, 1.053, 1.044 V |

The sampled error is now referred to the input through the fitted gain of the
held plates (0.910). C4's driver follows a full-scale 50 kHz sine with a lag of
0.06, 0.56 and 0.02 mV at tt, slow and fast, settles within 0.1 mV of a 1.0 V
input 1.44, 1.65 and 1.21 ns after tracking starts, and draws 0.18, 0.36 and
5.8 nA while tracking (input_switch bench). The model's corrected DNL, INL and
SNDR stay met in all fifteen runs (doc/notes/model-linearity.md, section 8).


At the crossings of supply, temperature and passives (`make crossings` of
2026-12-25 on commit c2f1422) the model's reach is 1.044 to 1.053 V over
five mismatch samples at each crossing, following the capacitor corner, and
every block row holds (doc/notes/corner-crossings.md).

The five seeded random input sets, now drawn within +-1.0 V, completed at tt,
slow and fast with code errors of 0.394 to 0.724 LSB and reaches of 1.044 to
1.053 V (`make random-inputs` of 2026-12-25 on commit c2f1422,
doc/notes/timestep-stops.md).
