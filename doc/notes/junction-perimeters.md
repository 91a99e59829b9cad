# Multi-finger junction perimeters and the timestep collapse

The whole-circuit conversion stopped again and again with "timestep too small,
trouble with node vrefp", at a different time in each run. Reference
decoupling, a shunt on every node, a larger itl4 and a looser trtol moved the
failure but did not remove it.

Cause: the multi-finger devices of sar_bootstrap and cdac_switch gave their
inner (drain) diffusions a perimeter without the gate edges, for example
pd = 0.38 um for a 4 um, two-finger PMOS on VREFP. The kit's own formula counts
the gate edges (pd = 4.76 um there). The perimeter that was too small left
the junction model with a negative sidewall part.

Fix: every multi-finger device in those two cells now carries the areas and
perimeters of the kit's own formula for its finger count. The settling bench
at slow, which failed the same way, then ran, and the conversion bench ran
through.
