# Test-mode weights at large held inputs

## 1. Case

The weight bench (scripts/weight_bench.py) runs four test-mode pairs on the whole circuit about a
held differential input, stepped by a quarter LSB, and compares every half with an ideal
conversion of the same input by charge balance. Both sets of halves are reconstructed on the same
weights with the capacitors held at VCM taken out, so a half that leaves the reach saturates alike
in both, and only lost charge or a wrong decision shows. `make large-input` runs it with `--code
12 --held 0.93` and `--held -0.93` at the fast corner (ff, 1.32 V, 70 C, bcs passives) and at the
corner fast_low of benches/large_input.toml (ff, 1.08 V, 70 C, bcs passives), and with `--code 8`
at mid-scale at the fast corner. Each C1 pair has one half beyond the reach (476 LSB plus about
183 LSB against about 305 LSB without C1) and one half inside it, about 12 LSB from its edge.
The aim is 0.1 LSB of C1 for each pair difference.

## 2. Cause of the earlier miss

Earlier runs read the in-reach half of every C1 pair about 8.4 LSB away from charge balance, the
weight of C8. One pair at +0.93 V was traced at the fast corner on the array drawn then, stopping
after its two halves, with the top plates, both LSB-side nodes, DECP, CLKC, BITCLK, the cycle
flags, the switch controls, the bottom plates and the three references saved. The table below
gives the in-reach half cycle by cycle. "Measured" is TOPP - TOPN 20 ps before CLKC rises, in
LSB. "Array" is charge balance from the held input on the weights of the extracted array alone,
as the bench computed it then, and "macro" is the same with the load of the other blocks on the
floating nodes added (section 3). Each decision follows the decision column, which is the
transistors' own.

| Cycle | Measured | Array | Macro | Decision |
|---|---|---|---|---|
| 2 | 293.979 | 291.047 | 294.151 | 1 |
| 3 | 188.065 | 183.217 | 188.127 | 1 |
| 4 | 126.612 | 120.676 | 126.634 | 1 |
| 5 | 81.068 | 74.332 | 81.067 | 1 |
| 6 | 50.559 | 43.288 | 50.542 | 1 |
| 7 | 20.344 | 12.544 | 20.314 | 1 |
| 8 | 5.152 | -2.917 | 5.112 | 1 |
| 9 | -3.121 | -11.364 | -3.171 | 0 |
| 10 | 1.056 | -7.113 | 0.998 | 1 |
| 11 | -1.009 | -9.227 | -1.075 | 0 |
| 12 | 0.060 | -8.144 | -0.013 | 1 |

Every decision has the sign of the measured top-plate difference, so the comparator is right.
Every step of the macro is 1.75% smaller than the array's own weight (181.97 LSB against 185.24
LSB for C1, 105.92 against 107.83 for C2, and 0.9822 to 0.9829 of the array's weight for C1 to
C7), so the array-only balance falls behind by 3.3 LSB after the C1 step and by 8.1 LSB at cycle
8. There it predicts a negative residue, and the C8 decision goes the other way from it. The
references stayed within 0.3 mV of 1.0, 0 and 0.5 V at every decision. In the in-reach half the
top plates stayed between 0.024 and 0.974 V and the LSB-side nodes between 0.224 and 0.760 V.
Nothing of the out-of-reach half, whose top plates reach 1.13 V and -0.15 V, carried over into
the next half.

No device is wrong. The bench's reference left out the capacitance that the sampling switches,
the comparator and the top-level wiring put on each top plate. With it, charge balance from the
held input follows the measured residue within 0.17 LSB at cycle 2 and within 0.07 LSB from
cycle 3 on, and gives every decision but the last, whose residue is 0.06 LSB.

## 3. Load on the floating nodes

The weight bench now measures that load in a short AC run of the top level's other instances on
TOPP, TOPN, LSBP and LSBN (both sar_bootstrap, the comparator, cdac_reset and the wire loads),
with the nodes at VCM, CLK, CLKC and RSTL low and the inputs at VCM, as between two decisions. It
adds the load from each node to VSS in its charge balance and in the capacitances it gives the
real-number model, prints the load as load_topp_ff and so on, and prints the weights with the
load as macro_w1 to macro_w11 beside the array's own (run_w1 to run_w11). The load at the fast
corner is 10.52 fF on each top plate and 0.91 fF on each LSB-side node, against about 616 fF of
array on each top plate, and at tt it is 10.85 fF and 0.92 fF. The top-plate load depends on the plate's voltage, mainly through the
comparator's input pair, whose tail is held at VSS in reset. The table below gives it from an AC
run at the fast corner.

| Top plate | 0.2 V | 0.35 V | 0.5 V | 0.65 V | 0.8 V | 0.95 V |
|---|---|---|---|---|---|---|
| Comparator input | 4.64 fF | 4.80 fF | 5.12 fF | 5.81 fF | 7.06 fF | 8.38 fF |
| Sampling switch | 2.81 fF | 2.75 fF | 2.70 fF | 2.65 fF | 2.61 fF | 2.57 fF |

The top-level wire load adds 2.7 fF at the fast corner. The bench takes the load at VCM, where
every conversion ends. The rise of the comparator's share above VCM is what remains in cycle 2
of the trace, together with the sampling error of the held input.

## 4. Runs

The table below gives the runs of `make large-input` with the mended bench, on schematic blocks
with the earlier ready loop (NOR detector and resistor delay) and the extracted array. The benches were run one at a time with the make target's commands. The
array was being redrawn at the time, so the first two runs have C1 at 186.32 LSB alone (183.16
LSB with the load) and the last three C1 at 185.88 LSB (182.74 LSB). "Transistors" and "charge
balance" are half the mean pair difference on the macro's weights. For the C1 pairs this is not
C1's weight, because one half of each pair saturates. The offset is the shift of every held
input at which charge balance gives all eight halves bit for bit (input_offset_lsb), and the
aim is 0.1 LSB for each pair.

| Case | Corner | Transistors | Charge balance | Error | Worst pair | Offset for 8 of 8 halves | Run time |
|---|---|---|---|---|---|---|---|
| C1, +0.93 V | fast | 5.635 LSB | 5.749 LSB | 0.114 LSB | 0.455 LSB | +0.14 LSB | 2,410 s |
| C1, -0.93 V | fast | 6.249 LSB | 6.249 LSB | 0.000 LSB | 0.000 LSB | +0.06 LSB | 1,858 s |
| C1, +0.93 V | fast_low | 4.871 LSB | 5.121 LSB | 0.250 LSB | 0.500 LSB | +0.45 LSB | 2,377 CPU-s |
| C1, -0.93 V | fast_low | 5.357 LSB | 5.579 LSB | 0.222 LSB | 0.445 LSB | -0.48 LSB | 2,294 CPU-s |
| C8, mid-scale | fast | 7.606 LSB | 7.606 LSB | 0.000 LSB | 0.000 LSB | -0.03 LSB | 2,872 CPU-s |

The first two run times are ngspice's own analysis time, which this build measures on the wall
clock, on a machine loaded about twice over, so their CPU time is lower and was not measured. The
last three are CPU seconds read from /proc by the deck. The earlier runs with the array-only
balance gave 4.196 LSB at fast and 4.321 to 4.342 LSB at fast_low for the same C1 cases, and
0.146 LSB for C8.

The C1 halves beyond the reach read the end of the reach in both. C8 at mid-scale and C1 at
-0.93 V at the fast corner agree bit for bit. The 0.1 LSB aim is met in those two cases and missed
in the other three, each time by single decisions near the end of the conversion (section 5).

## 5. Remaining differences

At +0.93 V at the fast corner, the in-reach half of the fourth pair reads 294.334 LSB against
293.424 LSB. Charge balance puts its residue at 293.875 LSB, 0.004 LSB below the threshold
between the two codes, so a shift of the input by less than 0.01 LSB decides it. The other three
pairs agree.

At fast_low the in-reach halves read about 0.45 LSB farther from mid-scale at both signs
(offsets of +0.45 and -0.48 LSB), which is a gain of 0.15% on the 293 LSB that the half
converts, or 0.9 mV at the input. The pairs whose residue lies within that distance of a
threshold read 0.5 LSB apart. Whether the shift comes from the sampling at 1.08 V or from the
voltage dependence of the load (section 3) was not traced. In the fast trace the two together
came to 0.17 LSB at cycle 2.

No lost charge and no wrong decision remain. A tester's estimator drops every pair with a half
beyond the reach, so none of these halves reaches a stored weight.

## 6. Observation on the first comparison

In the trace, CLKC rises with CONV_EN (2701.6 ns), while C1's bottom plates move from 2701.9 to
2702.4 ns and DECP settles at 2703.1 ns. The first comparison is therefore taken while the
measured capacitor returns to VCM, and not one settling window later. Under code 12 the first
decision is C1's, which the reconstruction leaves out. Under codes 2 to 11 it is C1's decision,
whose 127.5 LSB of redundancy covers any measured weight up to C2's 112 LSB.

The trace was made with the earlier ready loop. The loop with the NAND detector and the inverter
chain raises CLKC only after the go delay that follows CONV_EN (design note on the ready loop),
so its first comparison waits for the measured capacitor's return. No trace was made with it.

## 7. Weight row with the load and with C1 of 13 Cu

`make c1-copy` runs the weight bench at tt on the tree and on a copy in which C1 is drawn as
13 Cu on each side (tests/cases/variant_c1_13cu.patch joins the dummy V of row 4 to C1). Its
procedure is the weight row's, four C1 pairs about mid-scale reconstructed with nominal
weights, and the model is the real-number model with the run's capacitances and the load of
section 3. Both runs are on schematic blocks with the NAND ready loop and the extracted array,
on commit 410eed5. The table below gives the figures.

| Array | C1 alone | C1 with the load | Transistors | Model | Error | CPU time |
|---|---|---|---|---|---|---|
| Tree, C1 of 12 Cu | 186.44 LSB | 183.49 LSB | 192.000 LSB | 192.000 LSB | 0.000 LSB | 3,393 s |
| Copy, C1 of 13 Cu | 196.08 LSB | 193.06 LSB | 208.000 LSB | 208.000 LSB | 0.000 LSB | 3,394 s |

The transistor weight moves by 16.000 LSB, one unit of C1, and agrees with the model's in both
runs, so the row can see a wrong C1. The pair differences on the macro's own weights move from
183.518 to 193.066 LSB, equal to the charge balance in both runs. The last figures of the row at
tt, 190.875 LSB against 190.875 LSB, were taken on the array as drawn before and on the earlier
ready loop, so the change to 192.000 LSB is not the load's alone.

In the copy, `signoff run signoff/cdac_array.toml` passes DRC, LVS and extraction. Its sweep
error is 16.39 LSB at tt, slow and fast against 1.5 LSB, because nominal reconstruction takes C1
as 192 LSB, and the configuration's layout fault no longer applies to the changed placement
table. The verdict is therefore SIGNOFF FAIL, as expected for this copy.

## 8. Runs with the NAND ready loop, and the trace at fast_low

`make large-input` was run again on 2026-12-24 on commit 9f82b0e (schematic blocks with the NAND
ready loop and the inverter-chain delay, extracted array). The benches ran side by side with
other work on an 8-core machine; the CPU times are ngspice's own.

| Case | Corner | Transistors | Charge balance | Error | Worst pair | Offset for 8 of 8 halves | CPU time |
|---|---|---|---|---|---|---|---|
| C1, +0.93 V | fast | 5.121 LSB | 5.121 LSB | 0.000 LSB | 0.000 LSB | -0.05 LSB | 1,965 s |
| C1, -0.93 V | fast | 5.579 LSB | 5.579 LSB | 0.000 LSB | 0.000 LSB | +0.02 LSB | 1,845 s |
| C1, +0.93 V | fast_low | 4.871 LSB | 5.121 LSB | 0.250 LSB | 0.500 LSB | +0.45 LSB | 2,142 s |
| C1, -0.93 V | fast_low | 5.357 LSB | 5.579 LSB | 0.222 LSB | 0.445 LSB | -0.48 LSB | 2,072 s |
| C8, mid-scale | fast | 7.606 LSB | 7.606 LSB | 0.000 LSB | 0.000 LSB | -0.03 LSB | 2,018 s |

At the fast corner all four C1 pairs now agree bit for bit, so the 0.1 LSB aim is met there, and
C8 agrees too. At fast_low the two C1 cases miss by the same amounts as before.

The pair at +0.93 V at fast_low was traced by running the same deck again (its weight_tran.sp)
with the top plates, the LSB-side nodes, DECP, CLKC, BITCLK, CONV_EN, all bottom plates, the
references, the inputs and one boot gate saved, 2,100 CPU-s. For each half the table compares
TOPP - TOPN 20 ps before each CLKC edge, in LSB, with charge balance from the held input on the
macro's weights (the weight bench's macro_w1 to macro_w11), the decision taken being the
transistors' own. It gives the in-reach half of the first pair (held input 476.282 LSB); the
other three in-reach halves differ from it by less than 0.015 LSB.

| Cycle | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Measured (LSB) | 293.746 | 187.244 | 126.347 | 80.676 | 50.232 | 19.787 | 4.560 | -3.009 | 0.796 | -1.090 | -0.133 |
| Measured less balance (LSB) | +0.202 | +0.303 | +0.341 | +0.363 | +0.379 | +0.392 | +0.403 | +0.414 | +0.423 | +0.432 | +0.439 |

What the trace shows:

- The sampling is exact: 1 ns before the sampling edge the top-plate difference equals the held
  input within 0.002 LSB in all nine conversions. The edge itself moves it by -0.24 LSB in the
  plain conversion.
- Every decision has the sign of the measured difference, so the comparator is right, and no
  step is lost.
- The residue runs above charge balance by 0.20 LSB at cycle 2 and by 0.44 LSB at cycle 12. The
  rise is 0.10 LSB across the C2 step, 0.04 across C3, 0.02 across C4, and about 0.01 LSB a cycle
  from C6 on, whatever the step. So two effects add. The early steps are smaller than linear
  charge balance by 0.09% (C2) to 0.02% (C5), while the top plates are still far from VCM
  (0.78 and 0.21 V at cycle 2), where the other blocks' load on a top plate is larger than at VCM:
  an AC run of the load deck at fast_low gives 10.52 fF at 0.5 V, 12.37 fF at 0.8 V and 13.65 fF
  at 0.95 V, and the same figures at fast. The rest is a drift of about 0.01 LSB each 10 ns
  cycle, which the hold droop of the sampling switch gives; the droop bench reads 0.275 LSB over
  a conversion at fast_low (crossings run of 2026-12-23), within its 0.5 LSB row.
- The conversion takes 125 ns from the sampling edge to the last decision at fast_low.

No device is wrong: the bench's charge balance takes the load at VCM as linear and the hold as
perfect, and at fast_low the two together move an in-reach half near full scale by about 0.45 LSB,
which flips the pairs whose residue lies within that distance of a threshold. A tester's
estimator drops every pair with a half beyond the reach, so none of these halves reaches a
stored weight. The 0.1 LSB aim at fast_low stays unmet.

## 9. Runs with C4 following the inputs

Since C4's plates follow the inputs while the input is tracked, a C1 pair holds the input on the
top-plate capacitance less C4's, so its plates carry the held input scaled by 0.911
(input_scale, printed by the bench) and the halves lie elsewhere against the reach than in
sections 1 and 8. `make large-input` was run again on 2026-12-25 on commit c2f1422 (schematic
blocks, extracted array), beside other whole-circuit runs on an 8-core machine; the CPU times
are ngspice's own.

| Case | Corner | Transistors | Charge balance | Error | Worst pair | Offset for 8 of 8 halves | CPU time |
|---|---|---|---|---|---|---|---|
| C1, +0.93 V | fast | 26.276 LSB | 26.388 LSB | 0.113 LSB | 0.451 LSB | +0.19 LSB | 1,828 s |
| C1, -0.93 V | fast | 26.614 LSB | 26.864 LSB | 0.250 LSB | 0.500 LSB | -0.41 LSB | 1,796 s |
| C1, +0.93 V | fast_low | 26.163 LSB | 26.388 LSB | 0.225 LSB | 0.451 LSB | +0.46 LSB | 1,997 s |
| C1, -0.93 V | fast_low | 26.614 LSB | 26.864 LSB | 0.250 LSB | 0.500 LSB | -0.41 LSB | 2,026 s |
| C8, mid-scale | fast | 7.606 LSB | 7.606 LSB | 0.000 LSB | 0.000 LSB | +0.03 LSB | 1,940 s |

C8 at mid-scale still agrees bit for bit. The C1 pairs now miss the 0.1 LSB aim at the fast
corner too, where on 9f82b0e they agreed, by the shift of one to two halves' input of 0.19 to
0.46 LSB, the same size as the drift traced in section 8. These runs were not traced, so which
of C4's new path, the top-plate load and the hold droop moves these halves is not known. The
aim stays unmet at fast and fast_low. The weight row of the macro, at mid-scale, holds at tt,
slow and fast.
