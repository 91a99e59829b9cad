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

## With the step limit

The conversion deck first held the step below about 0.11 ns while CONV_EN was high
and keeps ngspice's default chgtol (timestep-stops.md). With it every
whole-circuit run of `make whole-circuit` of 2026-12-23 completed, on the
schematic blocks with the extracted CDAC array.

| Run | tt | slow | fast |
|---|---|---|---|
| conversion, CPU-s | 3,358 | 5,378 | 2,723 |
| weight, CPU-s | 3,395 | 5,443 | 2,579 |
| conversion, accepted time points | 58,598 | 96,643 | 44,631 |

The conversions hold most of the points: at tt the start-up conversion alone
took about 5,300 points over 190 ns, steps of 20 to 107 ps, against 500 points
for 500 ns of idle time at the deck's 1 ns largest step. A time point costs
about 55 ms, 3.1 Newton iterations and 28% rejected points included, and 85%
of it is the evaluation of the 1,878 MOSFETs. The 1,500 s of the CPU rows
would need about half the MOSFETs or half the points. Attempts so far:

1. Decisions stored once, bottom-plate drivers cut from 28 to 14 MOSFETs and
   the port table's shortest clock (earlier design, 2,440 to 1,878 MOSFETs).
   With chgtol 1e-15 and a 1 ns largest step, slow and fast took 6,344 and
   5,940 CPU-s and tt stopped.
2. The step limit with the default chgtol: the figures above, about half of
   attempt 1.
3. A 10 ns largest step, so that the idle steps grow: it stopped at the first
   CLK edge after the start-up conversion (1.5 us), so it is not used.
4. The step limit at a quarter of its frequency, 0.2 GHz, so that steps in a
   conversion reach 0.42 ns, still short of the fatal 0.61 ns
   (timestep-stops.md). Every run completed with the same codes, and the
   CPU-s fell to 2,084, 2,451 and 1,888 for the conversion and 2,039, 2,409
   and 1,870 for the weight run at tt, slow and fast. Those were eight runs side by side on
   the eight cores. The deck now holds this limit, and `.ci/run` on commit
   3698f1d gave 2,006, 2,465 and 1,892 CPU-s for the conversion and 2,030, 2,452 and
   1,867 for the weight run, with a wall time of 2,696 s on 8 cores.

Where the 1,500 s could still come from, with the slow conversion at 2,451 CPU-s
(43,982 points, 56 ms a point, of them 32,801 points in the nine conversions):

- The cut to 1,500 MOSFETs, still not tried, takes a fifth of the devices and so at
  most 17% of the CPU: about 2,030 s.
- Idle steps of 10 ns instead of 1 ns would remove at most the 8,000 or so
  idle points, about 450 s. Attempt 3 showed that the CLK edges then need a
  step limit of their own.
- Both together give about 1,660 s on a loaded machine, still above the row.
  The earlier runs made alone on the machine took 6 to 21% less CPU than the same
  runs in CI, which would bring it near 1,500 s.

The rows therefore stay pending. They are not marked out of reach until those
two measures are tried.

## CPU seconds were wall-clock seconds

The cpu_s figures above came from ngspice's 'Total analysis time', which this
build of ngspice measures on the wall clock: ten copies of a short deck run
side by side on the eight cores each reported about 14 s, while their user
plus system time was about 6 s. Every cpu_s figure of a loaded machine
above is therefore high by the load. The conversion and weight benches now
take the user plus system time of the ngspice process from /proc
(scripts/ngspice_cpu.sh, called from the deck) and print ngspice's own
figure beside it as analysis_wall_s.
