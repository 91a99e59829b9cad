# Overrange recovery

## 1. Case

The overrange testbench (benches/overrange.sp) is the conversion testbench with other held
inputs, so it keeps that testbench's sources, clock, pin loads, step limits and CPU reading.
After the start-up conversion it converts the eight differential inputs below. The in-range
inputs carry the conversion testbench's offset of 0.37 LSB. The inputs of +1.0 V and -1.0 V put
VINP and VINN at the pins' limits of 0 V and 1.0 V, beyond the reach of about 0.95 V.

| Conversion | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Input | +0.40 V | -0.66 V | +0.66 V | +1.0 V | -0.93 V | -1.0 V | +0.93 V | 0 V |

An input beyond the reach must give the end code, with all twelve decisions high above the
reach and low below it. The six in-range codes are reconstructed with nominal weights and
fitted with one gain and offset. Every in-range code after the first overrange input must lie
within the conversion rows' limits of that line, which are 2 LSB at tt and 4 LSB at every
corner. scripts/overrange_post.py gives both figures, and `make overrange` runs the testbench
at tt and fast through benches/overrange.toml.

## 2. Results

The runs are on schematic blocks with the extracted array and the ready loop with the NAND
detector and the inverter chain. They used the make target's command one corner at a time, on
commit 059bb1b. CPU time is the user and system time of ngspice, read from /proc. The table
below gives the figures of each corner.

| Corner | End-code misses | Recovery error | Code error, every in-range code | Gain | Offset | Reach | CPU time |
|---|---|---|---|---|---|---|---|
| tt | 0 of 2 | 0.393 LSB | 0.393 LSB | 1.0467 | -0.280 LSB | 0.954 V | 3,300 s |
| fast | 0 of 2 | 0.080 LSB | 0.128 LSB | 1.0502 | +0.098 LSB | 0.951 V | 2,769 s |

Both corners meet the case. The codes and their distance from the fitted line are given below.

| Conversion | Input | Code at tt | Error at tt | Code at fast | Error at fast |
|---|---|---|---|---|---|
| 1 | +0.40 V | 214.5 | +0.037 LSB | 215.5 | -0.069 LSB |
| 2 | -0.66 V | -353.5 | +0.079 LSB | -354.5 | -0.101 LSB |
| 3 | +0.66 V | 353.5 | -0.294 LSB | 355.5 | +0.128 LSB |
| 4 | +1.0 V | 511.5, end code | | 511.5, end code | |
| 5 | -0.93 V | -498.5 | -0.232 LSB | -499.5 | +0.080 LSB |
| 6 | -1.0 V | -511.5, end code | | -511.5, end code | |
| 7 | +0.93 V | 498.5 | +0.017 LSB | 500.5 | -0.053 LSB |
| 8 | 0 V | 0.5 | +0.393 LSB | 0.5 | +0.014 LSB |

The fitted line puts +1.0 V at 535.6 LSB at tt and 537.8 LSB at fast, so both overrange inputs
lie about 24 LSB beyond the end code. The mid-scale conversion after them gives the same twelve
decisions as the start-up conversion at both corners. The 0.393 LSB at tt is therefore the
fit's residue at mid-scale and not a trace of the overrange inputs. The conversions took 127 to
149 ns at tt and 80 to 89 ns at fast, the overrange ones being the shortest. The slow corner was
not run.

An earlier run of the same inputs at tt, with the earlier ready loop and only the step limit on
CONV_EN, stopped on 'timestep too small' at 5.77 us, in the conversion of -0.93 V that follows
the +1.0 V input.
