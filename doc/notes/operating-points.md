# Operating points of the tracking and droop benches

The tracking and droop benches reached their first time point only through
ngspice's transient fallback: dynamic gmin stepping, true gmin stepping and
source stepping all failed, and the run went on from the fallback's result.
The supply ramped from zero, but the references, VCM and the inputs stood at
their full values at t = 0. With VDD at 0 V, the sampling switches' boot
capacitors and the off devices leave nodes held only by junction leakage,
so the operating point is ill-conditioned and its result is not the state
the circuit starts from.

Fix: every source of both benches ramps from zero with the supply over
200 ns (the tracking bench's 50 kHz sine is multiplied by the same ramp), so
that the operating point at t = 0 has every node at 0 V, as in the conversion
bench. The operating point then converges directly at tt, with no gmin or
source stepping in either log.

The figures move very little (schematic blocks, extracted array, tt,
`signoff sim signoff/ortolan.toml tracking droop --corner tt` against the
same benches before the change):

| Figure | Before | After |
|---|---|---|
| tracking, sampled error | 0.0309 LSB | 0.0322 LSB |
| aperture delay | 0.888 ns | 0.900 ns |
| droop | 0.2340 LSB | 0.2345 LSB |

## Comparator and ready loop bench

In the CI run on ebad34c, the comparator_loop bench stopped at slow (ss,
1.08 V, -20 C) on its second case, -0.93 V held: dynamic gmin stepping,
true gmin stepping and source stepping failed, the transient fallback
stopped on 'timestep too small', so the rows decision_lag and decision_hold
had no value at slow. The first case (+0.93 V) converged through dynamic
gmin stepping. As in the tracking and droop benches, the supplies and VCM
stood at full value at t = 0.

Trace (operating point alone, the CI run's slow netlist, `op` with the
-0.93 V case's parameters; runs of 2026-12-24, not kept):

| Netlist | Operating point |
|---|---|
| as in CI, -0.93 V | fails: gmin and source stepping fail, fallback 'timestep too small' after 161 CPU-s |
| the same at 0 V | fails the same way |
| CLKC of the ready loop cut, the comparator's CLKC held at 0 V by a source | converges (dynamic gmin stepping) |
| comparator removed, DECP and DECN held at 0 V | converges (dynamic gmin stepping) |

So the failure lies in the closed loop comparator, DECP/DECN, ready
detector, BITCLK, start register, inverter chain, CLKC and back to the
comparator's clock input. With CONV_EN low the loop is open in logic, but
the Newton steps of the operating point pass through states where it is
not, and at slow the loop's gain stops the stepping. The transient of the
circuit is not at fault: the stop is in the search for a starting point.

Fix: the bench starts from zero as the conversion bench does. The supplies
and VCM ramp from 0 to full value over the first 10 ns, the held inputs
are scaled by VCM so they ramp with it, reset is released at 21 ns and
the enable at 24 ns (each 20 ns later than before), and the measures moved
by the same 20 ns. A 500 ohm resistor beside each input source until
20 ns lets the kickback case, whose source is 1 Gohm, reach VCM during the
ramp. The operating point then converges at once with every node at 0 V.

`signoff sim signoff/ortolan.toml comparator_loop --corner slow` on the
changed bench (schematic blocks, 430 CPU-s): no gmin or source stepping in
the log; set-up 1.021 ns and hold 1.937 ns, against 1.02 and 1.94 ns of
the single-block runs before the merge; no wrong decision.

The kickback figures moved, and the old ones were wrong: in the old
kickback case the top plates, held through 1 Gohm, sat at 8 to 19 mV
instead of VCM (inp between 7.6 and 18.8 mV in the CI log): a DC solution
through 1 Gohm is set by whatever leaks at those nodes, not by the charge
that sampling leaves (the leaking device was not traced). Started
from zero with the ramp, they sit at VCM: kickback 7.08 mV common and
0.475 mV differential, none left at the next clock (slow). No row reads
these figures.
