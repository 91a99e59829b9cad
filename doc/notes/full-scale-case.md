# Conversions at the pins' limits

## 1. Case

The full-scale deck is the conversion deck with other held inputs, written by
scripts/full_scale_deck.py into build/full_scale, so it keeps that deck's sources, clock, pin
loads, step policy and CPU reading, and cannot drift from it.
After the start-up conversion it converts the eight differential inputs below. The inputs inside
the limits carry the conversion testbench's offset of 0.37 LSB. The inputs of +1.0 V and -1.0 V
put VINP and VINN at the pins' limits of 0 V and 1.0 V, the ends of the 2.0 Vpp full scale.

| Conversion | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Input | +0.40 V | -0.66 V | +0.66 V | +1.0 V | -0.93 V | -1.0 V | +0.93 V | 0 V |

The six codes inside the limits are reconstructed with nominal weights and fitted with one gain
and offset. The codes at the limits, and every code after the first of them, must lie within the
conversion rows' limits of that line, which are 2 LSB at tt and 4 LSB at every corner.
scripts/full_scale_post.py gives the figures, and `make full-scale` runs the testbench at tt and
fast through benches/full_scale.toml. Until C4's plates followed the inputs the array's reach
was about 0.95 V, the inputs at the limits gave the end codes, and the case was run as an
overrange case, which section 2 records (doc/notes/full-scale-reach.md).

### 1.1 Results

`make full-scale` of 2026-12-25 on commit a463808, schematic blocks with the extracted array,
tt and fast side by side with other runs on the machine.

| Corner | Codes at the limits against the line | After them | Code error inside the limits | Gain (codes a LSB) | Reach | CPU time |
|---|---|---|---|---|---|---|
| tt | 0.657 LSB | 0.154 LSB | 0.182 LSB | 0.9532 | 1.048 V | 2,585 s |
| fast | 1.085 LSB | 0.392 LSB | 0.524 LSB | 0.9562 | 1.045 V | 2,107 s |

Both corners meet the case (rows full_scale_tt, full_scale, full_scale_recovery_tt and
full_scale_recovery of benches/full_scale.toml), and no input gave an end code.

## 2. Earlier results, beyond the reach

The runs are on schematic blocks with the extracted array and the ready loop with the NAND
detector and the inverter chain. `make overrange` of 2026-12-24 on commit a89cb2a, with the
conversion deck's step policy of that commit (truncation-error factor 30, 1.2 GHz limit while
CLKC is high, 10 ns idle steps), ran tt and fast side by side. CPU time is the user and system
time of ngspice, read from /proc.

| Corner | End-code misses | Recovery error | Code error, every in-range code | Gain | Offset | CPU time |
|---|---|---|---|---|---|---|
| tt | 0 of 2 | 0.239 LSB | 0.353 LSB | 1.0459 | -0.089 LSB | 2,094 s |
| fast | 0 of 2 | 0.080 LSB | 0.128 LSB | 1.0502 | +0.098 LSB | 1,722 s |

Both corners meet the case (rows overrange_end_code, overrange_recovery_tt and
overrange_recovery of benches/overrange.toml). The codes are given below.

| Conversion | Input | Code at tt | Code at fast |
|---|---|---|---|
| 1 | +0.40 V | 214.5 | 215.5 |
| 2 | -0.66 V | -353.5 | -354.5 |
| 3 | +0.66 V | 353.5 | 355.5 |
| 4 | +1.0 V | 511.5, end code | 511.5, end code |
| 5 | -0.93 V | -497.5 | -499.5 |
| 6 | -1.0 V | -511.5, end code | -511.5, end code |
| 7 | +0.93 V | 498.5 | 500.5 |
| 8 | 0 V | 0.5 | 0.5 |

The fitted line puts +1.0 V about 24 LSB beyond the end code at both corners. The mid-scale
conversion after the overrange inputs gives the same code as the start-up conversion. The slow
corner was not run.

An earlier run on commit 059bb1b, with the earlier step policy of the deck (truncation-error
factor 7, 0.8 GHz limit while CLKC is high), gave the same codes at fast and at tt all but one:
-0.93 V read -498.5 there against -497.5 here, which gave 0.393 LSB of code error and 0.393 LSB
of recovery error at tt, and took 3,300 and 2,769 CPU-s. The same input moved by the same LSB
in CI's conversion run when the factor went to 30 (design note on the whole-circuit runs).

An earlier run of the same inputs at tt, with the earlier ready loop and only the step limit on
CONV_EN, stopped on 'timestep too small' at 5.77 us, in the conversion of -0.93 V that follows
the +1.0 V input.
