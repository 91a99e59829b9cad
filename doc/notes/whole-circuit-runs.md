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

## Points set by the circuit

With the rebuilt ready loop the conversion deck was run by hand at tt to
2.6 us, which holds the supply ramp, the start-up conversion and the first
held input (+0.93 V). Each accepted point was written with CLKC and CONV_EN, so
the points can be split by phase. The deck of the sign-off run (0.2 GHz limit
on CONV_EN, 0.8 GHz on CLKC, 1 ns largest step, ngspice's truncation-error
factor trtol at its default of 7) took 14,049 points: 5,614 while CLKC was
high (170 ns), 3,324 in the rest of the two conversions (114 ns) and 5,151 in
the idle time and the supply ramp. A conversion thus holds about 4,700 points
in 150 ns, one every 32 ps, while the step limits allow 100 ps while CLKC is
high and 150 ps elsewhere. The points of a conversion are set by the
truncation test on the circuit's own edges (CLKC, the regeneration, DECP into
twelve latches, BITCLK into thirteen registers, the decode, the plate
drivers and the delay chain), not by the limits. Dropping the CONV_EN limit
left the count where it was.

Runs of the same case with one change each, side by side on a loaded machine,
so the CPU-s compare only roughly:

| Deck | Accepted points | Rejected points | CPU-s | Conversion times |
|---|---|---|---|---|
| sign-off deck before | 14,049 | not counted | 895 | 148.90 and 138.97 ns |
| no limit on CONV_EN | 13,877 | 5,190 | 917 | 148.91 and 138.98 ns |
| trtol 14 | 11,236 | 3,901 | 734 | 149.03 and 139.09 ns |
| trtol 30 | 8,706 | 2,778 | 564 | 149.24 and 139.25 ns |
| 10 ns idle steps, 0.2 GHz limit through the ramp and from 5 ns before to 30 ns after each CLK edge | 14,811 | 6,375 | 874 | 148.90 and 138.97 ns |
| committed deck (below) | 8,550 | 3,338 | 505 | 149.37 and 139.40 ns |
| committed deck, fast | 6,777 | 2,730 | 433 | 89.35 and 85.26 ns |

Every run gave the same two codes (0.5 and 498.5 LSB). Raising trtol lets the
truncation test accept larger steps on the same edges. Charge is the
integrated quantity of every device, so the charge on the array does not
depend on the step, and the edges move by 0.3% of the conversion time at
trtol 30. A decision is a dynamic event, though, and one whose residue lies
very close to the comparator's threshold can still go the other way: in the
whole tt run of CI (below) one of the eight codes moved by one LSB. The step limits also grow
with trtol (the longest step with CLKC high went from 0.102 to 0.147 ns), so
the committed deck raises the CLKC limit from 0.8 to 1.2 GHz, which brings it
back to 0.098 ns.

The idle steps are worth about a sixth of the points, but a limit as tight as
the 0.2 GHz one through the windows cost more points than it saved. The
committed deck therefore holds the windows with a 50 MHz sine, which keeps
the steps near 1 ns, and lets the steps grow to 10 ns between them.

The committed deck (benches/conversion.sp, also the test-mode deck) holds:

- trtol 30, with reltol 1e-4 and the other tolerances at ngspice's defaults;
- 0.2 GHz on CONV_EN and 1.2 GHz on CLKC, steps below 0.1 ns while the
  comparator evaluates;
- steps near 1 ns through the supply ramp (to 530 ns) and from 5 ns before to
  40 ns after each CLK edge, and up to 10 ns between.

## CI's CPU budget

CI may run on two cores within 120 minutes, so all of it must stay under
about 3.5 CPU-hours (12,600 CPU-s). In CI of ebad34c the six whole-circuit
runs took 17,566 CPU-s (conversion 2,653, 4,042 and 2,159, weight 2,613,
3,942 and 2,157 at tt, slow and fast), and the rest of CI a few thousand
more, so CI is still over that budget; the project's CI took 3,649 s wall on
its machine for commit 999b924. `.ci/run` of a99d3e4 on a clean clone, alone
on the eight cores, took 4,533 s wall, with 15,733 CPU-s in the six
whole-circuit runs (conversion 2,339, 3,621 and 1,935, weight 2,348, 3,566
and 1,924 at tt, slow and fast). `.ci/run` of a5966bc, also alone on the
machine, took 4,887 s wall and 17,513 CPU-s in the same six runs (2,656,
4,030, 2,116, 2,583, 3,972 and 2,157), with every figure but the CPU the
same: the CPU time of a run varies by about a tenth from one run to the
next on this machine.

Where a slow run's points go: the short case above at slow (2.6 us, two
conversions, committed deck) takes 13,701 points, 8,346 of them in the
430 ns while CLKC is high. At slow the comparator evaluates for up to 22 ns
on a small residue, against about 8 ns at tt, and the steps while CLKC is
high average 52 ps (44 ps at tt), so the slow runs cost about half as much
again as the tt runs.

The third measure, the linear solver, and the count of the logic's devices
are recorded in the design note on the solver and the device count.
