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
