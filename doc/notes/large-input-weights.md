# Test-mode weights at large held inputs

## Runs

Test mode was run on the whole circuit with `make large-input`, which calls
`signoff sim benches/large_input.toml` on the weight bench with its `--code`
and `--held` options. Each run takes four pairs about the held differential
input, stepped by a quarter LSB, and compares every half with the ideal
conversion of the same input on the CDAC's own weights (charge conservation,
from the extracted array at that corner). Both are reconstructed on those
weights with the capacitors held at VCM taken out, so a half that leaves the
reach saturates alike in both and only lost charge or a wrong decision shows.

The runs of 2026-12-23 were on the schematic blocks with the extracted CDAC
array, at the fast corner (ff, 1.32 V, 70 C, bcs passives) and at the corner
fast_low of benches/large_input.toml (ff, 1.08 V, 70 C, bcs passives).

| Case | Code | Held input | Corner | Transistor weight | Charge balance | Error | Worst pair | CPU-s |
|---|---|---|---|---|---|---|---|---|
| C1 pairs | 12 | +0.93 V | fast | 5.335 LSB | 9.531 LSB | 4.196 LSB | 4.196 LSB | 2,655 |
| C1 pairs | 12 | -0.93 V | fast | 5.835 LSB | 10.031 LSB | 4.196 LSB | 4.196 LSB | 3,062 |
| C1 pairs | 12 | +0.93 V | fast_low | 5.189 LSB | 9.531 LSB | 4.342 LSB | 4.779 LSB | 3,503 |
| C1 pairs | 12 | -0.93 V | fast_low | 5.710 LSB | 10.031 LSB | 4.321 LSB | 4.696 LSB | 2,383 |
| C8 pairs | 8 | mid-scale | fast | 8.394 LSB | 8.540 LSB | 0.146 LSB | 0.583 LSB | 2,642 |

The aim was 0.1 LSB of C1 for each pair difference. Every C1 case misses it
by the same mechanism, and the C8 case misses it by one LSB-level decision.

## C1 at +0.93 V

The plus halves leave the reach (476 LSB plus 185 LSB against about 310 LSB
without C1) and read 310.36 LSB in both. The minus halves hold 291.3 LSB, 19
LSB inside the reach, and read 291.30 LSB by charge balance but 299.69 LSB on
transistors, for all four inputs. The difference is 8.39 LSB, which is the
weight of C8 (8.45 LSB), so one decision of the minus half goes the other way
and, this close to the edge of the reach, no later capacitor can correct it.
By charge balance the top plates of that half start the conversion at about
1.14 V and -0.14 V, outside the rails, so the junctions and the off sampling switches of the plate
below ground are the suspects. This was not traced further.

At -0.93 V at fast the case is the mirror image: the minus halves leave
the reach and read -310.36 LSB in both, and the plus halves read -298.69 LSB on
transistors against -290.30 LSB by charge balance, again the weight of C8 away.
At +0.93 V at fast_low, three pairs repeat the fast figures, and the minus
half of the fourth pair reads 300.86 LSB, a further 1.17 LSB from charge
balance. At -0.93 V at fast_low the plus halves miss in the same way as at
fast, with one LSB-level decision more in one pair. The lower supply changes
nothing but those single LSB-level decisions.

These runs used the conversion deck's earlier step limit (a 0.8 GHz sine,
steps up to about 0.11 ns). The deck now holds a 0.2 GHz sine; the
whole-circuit runs at tt, slow and fast gave the same codes with both
(timestep-stops.md), but these four cases were not run again.

A tester must therefore hold the test-mode input near mid-scale, as the
weight bench does. The datasheet's weight-measurement section says so.

## C8 at mid-scale

Seven of the eight halves agree exactly. The plus half of the first pair
(input 0.125 LSB, residue 8.57 LSB) reads 7.96 LSB against 9.12 LSB by
charge balance, one final decision apart, so the mean of four pairs is 0.146
LSB low. This is above the 0.1 LSB aimed at, and is the size of one LSB-level
decision averaged over four pairs rather than a loss of C8's charge. The
return of the measured capacitor with CONV_EN (design review row 36) loses
no charge that this run can resolve.
