# Multi-finger junction perimeters

The whole-circuit conversion and the settling bench stopped again and again
with "timestep too small, trouble with node vrefp", at a different time in
each run.

One cause was in the netlists: the multi-finger devices of sar_bootstrap and
cdac_switch gave their inner (drain) diffusions a perimeter without the gate
edges, for example pd = 0.38 um for a 4 um, two-finger PMOS on VREFP. The
kit's own formula counts the gate edges (pd = 4.76 um there), so the junction
model was left with a negative sidewall part.

Fix: every multi-finger device in those two cells now carries the areas and
perimeters of the kit's own formula for its finger count. The settling bench
at slow then ran through. The whole-circuit runs still stopped now and then;
see whole-circuit-runs.md.
