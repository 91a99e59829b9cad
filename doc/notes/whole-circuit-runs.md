# Whole-circuit runs: start-up and time steps

After the junction fix the whole-circuit conversion still stopped on
"timestep too small" (reported at a reference rail) at random points. Two
causes were found by saving every node of a failing run.

- Start-up. The bench raised CLK with the supply, so the sampling switches
  tracked from power-up with empty boot capacitors, which charge only while
  CLK is low. At the slow corner the gate reached 0.87 V, the top plates were
  left at 0.68 V, and the comparator, at that common mode, regenerated for
  hundreds of ns. Fix: CLK stays low through the supply ramp and reset (the
  first 500 ns), as the datasheet now requires, and the references ramp after
  the supply.
- Regeneration taken in large steps. A slow comparator regeneration was
  stepped at up to 1.6 ns with trtol = 30, and Newton failed when the latch
  fired inside a step. Fix: the default trtol, a largest step of 1 ns, Newton
  tolerances of 10 uV and 100 pA and a 1 Tohm shunt on every node in the
  whole-circuit deck. The comparator's tail is also held at VSS in reset; with
  it a slow-corner run went past the first conversion, and without it the same
  run stopped at the first decision.

These fixes are not enough. In the whole run of the configuration the
conversion still stopped at slow (1.33 us) and fast (13.6 us) and the
test-mode run at tt (3.6 us) and slow (8.8 us), each inside a slow comparator
regeneration whose last stage Newton could not follow even at a 1e-21 s step.
A run with gear of order 1 went past the slow failure point but was too slow
for CI (3.6 us of simulated time in 20 minutes). Still open.

The cost is CPU time: a 1 ns step over 22.6 us gives at least 22,600 time
points at about 0.1 s each, against the plan's 15 CPU-minutes for nine
conversions.

## After the repairs

The whole-circuit benches now clock at the port table's shortest times (200 ns
high, 800 ns low, 9.5 us in all) and ramp the inputs with the references, so
that the operating point at t = 0 has every node at 0 V. The deck's loosened
vntol, abstol and rshunt are gone. The runs still stop on 'timestep too
small', now known to be a NaN in the Newton solution (timestep-stops.md).

With a 10 ns largest step, two runs that stopped at 1.5 us, after the supply
ramp and the start-up conversion, took 528 CPU-s (fast) and 618 CPU-s (tt,
with chgtol 1e-15). A run to 740 ns at tt counted 3.5 Newton iterations a time
point, 30% of time points rejected and 20 ms for each iteration, 87% of it in
device evaluation of the 1,878 MOSFETs (1,476 of them in the logic). The deck
now keeps chgtol 1e-15 and a 1 ns largest step, and the tt run then took
1,289 CPU-s to its stop at 1.84 us, so nine conversions would take several
times the 1,500 s budget.
