# Whole-circuit CPU: the solver and the device count

The conversion_cpu and weight_cpu rows bound a whole-circuit run at 1,500
CPU-s on one thread. The step policy (design note on the whole-circuit runs)
and the step limits that make every input complete (design note on the
timestep stops) are the first two attempts at the bound. This note records
the third: the linear solver, with the count of the logic's devices, which
is what is left once the points of a conversion are set by the circuit's
own edges.

## 1. KLU in place of ngspice's sparse solver

The short case of the conversion deck (supply ramp, start-up conversion and
the +0.93 V input, 2.6 us, committed deck of ebad34c: truncation-error
factor 30, 1.2 GHz limit while CLKC is high, 10 ns idle steps), run with and
without `.option klu`, the two runs side by side on the same machine
(2026-12-24, schematic blocks, extracted array). CPU-s is the user and
system time of ngspice from /proc.

| Corner | Solver | Accepted points | Rejected points | CPU-s | Codes | Conversion times |
|---|---|---|---|---|---|---|
| tt | sparse | 8,550 | 3,338 | 586 | 0.5, 498.5 LSB | 149.37, 139.40 ns |
| tt | KLU | 8,536 | 3,335 | 521 | 0.5, 498.5 LSB | 149.36, 139.40 ns |
| slow | sparse | 13,701 | 5,087 | 857 | 0.5, 496.5 LSB | 341.24, 302.17 ns |
| slow | KLU | 13,704 | 5,106 | 727 | 0.5, 496.5 LSB | 341.25, 302.16 ns |

KLU takes 11% less at tt and 15% less at slow, with the same points, codes
and edges. Scaled to the whole runs of the seeded random input sets (best
2,227, 3,432 and 1,735 CPU-s at tt, slow and fast), it would give about
1,980, 2,920 and 1,540 CPU-s, still above 1,500 at every corner. It is not
adopted yet: a measure stays only once the seeded random input sets complete
with it at every corner, which costs about 40,000 CPU-s of runs, and it
does not reach the bound.

## 2. Devices

The whole circuit holds 1,930 MOSFETs, 1,476 of them in the logic. The
logic's 21 sg13g2_dfrbpq_1 flip-flops hold 32 MOSFETs each and its 12
sg13g2_dllrq_1 decision latches 20 each, 912 together. A run's cost per
point grows with the device count, as every MOSFET is a PSP model evaluated
at every iteration. The twelve cycle flags made_q[k] are a thermometer
register; a seven-bit Johnson counter would hold the thirteen states with
seven flip-flops and glitch-free two-input decoding, about 124 MOSFETs
fewer (6%), at the cost of a change of the logic's state encoding, its
bench, its flow and the decision-margin rows. The decision latches are one
a decision and stay. No device cut that the logic allows comes near the 40%
that the bound asks at tt.

## 3. Result

After the three attempts the best figures are 2,227 CPU-s at tt, 3,432 at
slow and 1,735 at fast (seeded random input set 5, committed deck). The
points of a conversion are set by the truncation test on the circuit's own
edges (about 3,100 a conversion at tt and half as many again at slow, where
the comparator evaluates up to 22 ns on a small residue), and the time a
point by 1,930 PSP evaluations at each Newton iteration. Neither the solver nor a cut of the
logic that keeps its function brings a run under 1,500 CPU-s, so the rows
stay pending, out of reach, with these figures.
