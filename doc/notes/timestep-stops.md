# Timestep stops in the whole-circuit conversion

## Quick case

The committed circuit's conversion deck was run by hand at the slow corner
(mos_ss, cap_wcs, -20 C, VDD 1.08 V, method gear, reltol 1e-4 and the deck's
own options). It stops with 'timestep too small' at 1326.42 ns, reported at
node vrefp, after about 9 minutes on one thread. Two runs with different save lists stopped
at the same time point, so the case is repeatable.

A deck run by hand needs the configuration's options line, because the
benches do not carry one. Without it ngspice integrates with trap, and the
settling deck at slow then rang on the plates with a period of two steps
and stopped at 1.113 us.

## What was seen at the stop

The stop comes in the tenth decision of the first conversion, 17 ns after
CLKC rose, with 8.3 mV across the top plates. The comparator was still on its
slow approach to regeneration. XP read 0.054, 0.137, 0.283 and 0.428 V at the
last accepted points, which were 1, 1, 1 and 0.69 ns apart, and XN read
0.094 V. The delay chain was idle. Its stages had settled (DELAY4 at 0.9 mV)
and its long-channel devices carried a few nA.

With the drain currents of the comparator, the ready loop and the 22 VREFP
switches saved, the currents that changed most over the last accepted step
all belong to NMOS gated by XP:

| Device | Before | After |
|---|---|---|
| MLNN, cross-coupled NMOS | 5.7e-11 A | 1.0e-8 A |
| MNSENSEP, ready sense | 6.4e-9 A | 3.1e-7 A |
| MNADECN, NOR latch | 3.1e-13 A | 6.7e-11 A |

The VREFP switches carried less than 30 nA. The step that failed is thus
the one in which XP takes these devices through their threshold and the
latch fires.

The same deck with breakpoints every 0.1 ns from 1.315 to 1.330 us (an
unconnected source, so no step through that regeneration exceeds 0.1 ns)
ran past the stop and on to 3 us. The comparator and the old loop alone,
with the same plate voltages held through 500 ohm on 640 fF and the same
options, did not stop; there the steps were cut to 0.25 ns as XP passed
0.42 V.

## Cause

Shown: the stop is a Newton failure on a step of 0.7 to 1 ns inside which
the comparator's latch fires at the slow corner. Limiting the step over that
regeneration removes it. The delay chain takes no part in this stop.

Not shown: which device's evaluation fails in the failed iterations (ngspice
names only the node of the last one, vrefp), and why cutting the step down to
1.25e-21 s does not recover.

A reading of ngspice's step control, not a run: the truncation-error test
allows each capacitor a charge error of chgtol (1e-14 C by default), more
than the whole charge of a comparator node of a few fF, so nothing but the
deck's 1 ns largest step limits the step through a regeneration. This agrees
with the earlier runs in which chgtol 1e-16 or a 0.1 ns largest step ran
through.

## The failing iterate is NaN

The repaired circuit (new comparator, loop, bootstrap, drivers and logic)
stops the same way: at tt at 707.7 ns during the first regeneration of the
start-up conversion, and in other runs at 719 to 772 ns and at 1.5 us, a CLK
edge. A run of the 707.7 ns case with ngspice's debug output switched on
(set ngdebug) printed, for every failed iteration down to the smallest step,

    Warning: non-convergence, node vrefp is nan

so the Newton solution itself is NaN. vrefp is only the first node that the
convergence test reaches that is not tied to a source (the bench's sources
come first in the node list), which is why every stop seen so far named
vrefp or vrefn whatever the circuit did. Once NaN, the solution stays NaN at
every smaller step down to 1.25e-20 s. With itl4 (the iteration limit of a
time point) at 4, 6, 50 or 200 instead of 10, the case stopped at the same
time point, which suggests that the NaN comes in the first iterations from
the last accepted solution itself, not from a Newton iterate that ran away.

Runs of that case that changed one thing each (schematic, tt, to 800 ns):

| Change | Result |
|---|---|
| none | stop at 707.7 ns |
| kit decoupling capacitors on the references replaced by plain 1 pF | ran to 800 ns |
| VREFP decoupling capacitor removed | ran to 800 ns |
| all three removed, default chgtol (whole run) | stop at 731 ns |
| largest step 1 ns | stop at 739.5 ns |
| KLU | stop at 718.9 ns |
| itl4 4, 6, 50 or 200 | stop at 707.7 ns |
| chgtol 1e-15 | ran to 800 ns, 2.1 times the points |
| chgtol 1e-16 | ran to 800 ns, 3.5 times the points |
| breakpoints every 0.1 ns from 700 to 800 ns | ran to 800 ns, 54 points a ns |
| chgtol 1e-15 (whole runs) | stop at 772 ns (slow) and 1.5 us (fast) |
| chgtol 1e-15 and largest step 1 ns (repaired deck) | ran to 1.8 us at tt, slow and fast (960 to 1,087 CPU-s); whole runs stopped at 1.84 us (conversion, tt, 1,289 CPU-s) and 1.75 us (weight, tt) |

A quicker case came with the repaired deck at the slow corner: it stops at
82.8 ns, during the supply ramp, after 28 CPU-s. All of its 16 accepted points
are 10 ns apart (the deck's tstep, which caps the step), while VDD rises
through 0.45 V and the logic's internal nodes move 0.15 V in one step as its
gates start to switch. The truncation test did not shorten those steps: it
allows each capacitor a charge error of chgtol (1e-14 C), more than the whole
charge of a logic node (a few fF times a few hundred mV), so the step is set
by the deck's largest step and the large capacitors alone. This is the same
reading as for the comparator's regeneration above.

Not shown: which device's evaluation returns NaN. The candidates are the kit's
compiled PSP and r3_cmc models, evaluated on the wild iterate of a large step
through a switching event; the circuits with and without the resistor stop
alike.

## The device that returns NaN

A copy of the kit's PSP 103 source, compiled with OpenVAF outside the project
with one added print, reports every evaluation whose currents or charges are
not finite and every evaluation that sees a node outside -0.5 to 2.6 V. Runs
of the committed tt deck with it stop at exactly the same time point as with
the kit's own compiled model (1.84451 us), so the copy behaves alike.

The first non-finite value is always a gate current (the sum of Igc, Igb and
the overlap currents) of a kit cell's MOSFET, at terminal voltages of several
kilovolts. Those voltages come from a Newton iterate that has run away. PSP
103 as compiled for this kit has no voltage limiting, so nothing bounds the
change of a node from one iterate to the next, and a node of a few fF with a
large current into it moves tens of volts in one iteration. The gate-current
exponentials then overflow, and once the solution holds NaN every later
attempt at that time point starts from it.

The runaways of the tt runs came at 708, 720, 820, 853, 1731, 1746, 1794,
1828 and 1845 ns, all inside conversions. The nodes that leave the rails first
are the input inverters of the twelve decision latches
(node Db of sg13g2_dllrq_1, and the stack nodes behind it, all driven by
DECP), DECN and the ready NOR in the loop, and once a plate driver's gate
nodes. At the fatal stop the last accepted point is 1.84451 us and the step
tried from it is 0.61 ns. The loop had been waiting on its delay, so the
truncation test allowed a long step, and CLKC rose, the comparator regenerated
and DECP rose inside that one step. The Db nodes of all twelve latches went
to -1.78 V in the first iterate and to 1e80 V a few iterates later.

Most of these runaways are survived, because the step is cut and the next
attempt converges. The fatal ones are those that reach the overflow.

## Fix

The circuit cannot remove this. Every event of a bit cycle (CLKC, the
regeneration, DECP into twelve latches, BITCLK into twelve registers) is a
fast edge on small nodes, and the kit gives the cells' internal nodes no
capacitance beyond their junctions. What the runs need is that no step holds a
whole decision. The conversion deck therefore holds its steps short while
CONV_EN is high: a 1 pF capacitor outside the macro follows
v(CONV_EN) sin(2 pi f t), and the truncation test on its charge keeps the
step short through every conversion and leaves the idle time alone. It senses
CONV_EN and loads nothing in the macro. The deck first held f = 0.8 GHz and
now holds 0.2 GHz (below).

The deck's chgtol of 1e-15 goes back to the default, since the step limit does
its work. The largest step stays at the deck's 1 ns. A largest step of 10 ns
stopped every run at the first CLK edge after the start-up conversion
(1.5 us), so it is not used.

Runs of the tt deck to 2.0 us, each from t = 0, schematic array:

| Deck | End | CPU-s | Accepted points | Rejected |
|---|---|---|---|---|
| chgtol 1e-15, largest step 1 ns (before) | stop at 1.84451 us | 701 | 11,080 | not counted |
| the same, to 1.8 us | 1.8 us | 607 | 10,278 | 4,173 |
| step limit, chgtol 1e-15 | 2.0 us | 1,058 | 20,120 | 8,490 |
| step limit, chgtol 1e-15, largest step 10 ns | 2.0 us | 1,034 | 18,963 | 8,429 |
| step limit, default chgtol (committed) | 2.0 us | 779 | 14,249 | 5,543 |
| step limit, default chgtol, largest step 10 ns | stop at 1.5 us | 465 | 7,483 | 3,185 |

Tolerances stay at the configuration's reltol 1e-4, with ngspice's defaults
for the rest.

## A lower step-limit frequency

The 0.8 GHz sine held the steps through the conversions to at most 107 ps
(tt conversion deck, whole run), and those conversions held 4,727 accepted
points each. Such short steps are not needed: the fatal step was 0.61 ns long. The
committed tt deck was run by hand with the sine at other frequencies (each
run from t = 0, extracted array, eight runs side by side on the eight cores,
so the CPU-s are those of a loaded machine):

| Deck | End | CPU-s | Accepted points |
|---|---|---|---|
| 0.8 GHz (before), alone on the machine | 2.0 us | 779 | 14,249 (schematic array) |
| 0.4 GHz | 2.0 us | 612 | 10,102 |
| 0.2 GHz | 2.0 us | 539 | 8,219 |
| no step limit | stop at 1.79162 us | 420 | 5,557 |

With no limit the stop returns, so the limit stays, and the whole runs were
made with 0.2 GHz, side by side, from the decks of the sign-off run with the
frequency alone changed:

| Run | Corner | CPU-s | Accepted points | Longest step in a conversion | Against 0.8 GHz |
|---|---|---|---|---|---|
| conversion | tt | 2,084 | 35,887 | 0.412 ns | 3,358 CPU-s, 58,598 points |
| conversion | slow | 2,451 | 43,982 | 0.415 ns | 5,378 CPU-s, 96,643 points |
| conversion | fast | 1,888 | 32,573 | 0.422 ns | 2,723 CPU-s, 44,631 points |
| weight | tt | 2,039 | 35,780 | | 3,395 CPU-s |
| weight | slow | 2,409 | 43,903 | | 5,443 CPU-s |
| weight | fast | 1,870 | 32,680 | | 2,579 CPU-s |

A tt conversion run at 0.4 GHz took 2,415 CPU-s (42,977 points, longest step
0.222 ns). Every run completed. conversion_post.py read the same eight codes,
start-up code, gain, offset and code error at every corner as with 0.8 GHz; the
conversion times moved by at most 0.6 ns and the power by at most 0.05%
(1.8657, 1.3975 and 3.7605 uW at tt, slow and fast; at tt VDD 1.7948, VREFP
0.0648 and VCM 0.0061 uW). The
weight runs gave every test-mode half bit for bit as before. The deck now
holds 0.2 GHz, and its steps through a conversion stay below about 0.42 ns.

## Random held inputs

`make random-inputs` writes five copies of the conversion deck, each with
eight held inputs drawn uniformly within +-0.93 V from a fixed seed
(scripts/random_inputs.py, seeds 1 to 5), and runs them at tt, slow and fast.
On commit ea2ac1c (redrawn array, 0.2 GHz limit keyed on CONV_EN) the runs
gave:

| Set | tt | fast |
|---|---|---|
| 1 | stop at 6.81932 us | 0.500 LSB |
| 2 | stop at 7.8345 us | 0.330 LSB |
| 3 | stop at 7.70696 us | 0.477 LSB |
| 4 | 0.353 LSB | 0.266 LSB |
| 5 | 0.378 LSB | stop at 3.77134 us |

The figure is the code error of a completed run. The slow runs were stopped
by hand to free the machine and are not recorded. So four of ten runs stop:
the 0.2 GHz limit holds only for the bench's own inputs.

A run of set 1 at tt with the comparator's nodes saved shows where. The stop
comes in the eighth bit cycle of the seventh conversion, with CLKC high, XP
at 0.37 V and XN at 0.12 V. The truncation test had let the steps grow from
0.11 ns to 0.32 ns as the regeneration sped up, and the next step held the
latch firing and DECP rising into the twelve decision latches. This is the
runaway traced above, reached with steps inside the 0.42 ns that the limit
allows.

The limit is therefore needed while the comparator evaluates. Runs of the
set that the review found stopping (+0.71, -0.29, +0.05, -0.86, +0.83,
-0.55, +0.37, -0.07 V, each plus 0.21 LSB, tt, extracted array of 530b7af),
each on a loaded machine, so the point counts compare and the seconds do not:

| Step policy | End | Accepted points | Rejected points |
|---|---|---|---|
| 0.2 GHz keyed on CONV_EN (committed) | 9.5 us | 35,832 | 13,048 |
| 0.8 GHz keyed on CLKC only | 9.5 us | 47,308 | 17,640 |
| 0.2 GHz on CONV_EN, 10 ns idle steps, 0.2 GHz for 30 ns after each CLK edge and through start-up | 9.5 us | 33,201 | 14,679 |

On this machine that set completed with the committed limit, with the codes
the review gave (380.5, -153.5, 26.5, -461.5, 444.5, -296.5, 200.5 and
-38.5 LSB, 2.09 LSB on the earlier array). Its stop is not repeated here.

The deck therefore adds a second load that follows a 0.8 GHz sine while CLKC
is high, so every step of an evaluation stays below about 0.11 ns, and keeps
the 0.2 GHz load on CONV_EN. Sets 1 and 3 at tt, which had stopped, then
completed, with code errors of 0.277 and 0.556 LSB. Their wall times on the
loaded machine were 3,501 and 3,470 s, and their CPU time about 2,950 s, about
a fifth more than the same deck without the second load. The other sets and
corners are not yet run with it.

Since then ngspice's truncation-error factor in the whole-circuit decks went
from 7 to 30 to cut the points of a conversion, which lengthens the steps
that the loads allow. The CLKC load therefore follows a 1.2 GHz sine, which
keeps the steps of an evaluation below 0.1 ns as before (design note on the
whole-circuit runs). The seeded random input sets were run again with this deck.
`make random-inputs` on commit ebad34c (schematic blocks, extracted array),
sets 1 to 4 on 2026-12-24 and set 5 alone afterwards with the same deck
(`signoff sim build/random_inputs/random_inputs.toml random_set5`), each
corner's runs side by side on the eight cores. Every one of the fifteen runs
completed. Code error after best fit with nominal weights, and CPU-s:

| Set | tt | slow | fast |
|---|---|---|---|
| 1 | 0.596 LSB, 2,291 s | 0.323 LSB, 3,724 s | 0.576 LSB, 1,893 s |
| 2 | 0.556 LSB, 2,246 s | 0.306 LSB, 3,788 s | 0.454 LSB, 1,964 s |
| 3 | 0.441 LSB, 2,552 s | 0.495 LSB, 4,053 s | 0.324 LSB, 2,175 s |
| 4 | 0.446 LSB, 2,575 s | 0.554 LSB, 3,977 s | 0.399 LSB, 2,202 s |
| 5 | 0.433 LSB, 2,227 s | 0.283 LSB, 3,432 s | 0.349 LSB, 1,735 s |

Every set holds the conversion rows (2 LSB at tt, 4 LSB at every corner),
with 0.596 LSB at worst, and the longest conversion took 150.6, 344.5 and
90.0 ns at tt, slow and fast.

Since C4's plates follow the inputs, the array reaches about 1.05 V, and
scripts/random_inputs.py draws the held inputs within +-1.0 V, the pins'
full scale. `make random-inputs` on commit c2f1422 (schematic blocks, C4's
new driver, extracted array), 2026-12-25, six runs side by side on the eight
cores with other work beside them. Every one of the fifteen runs completed.
Code error after best fit with nominal weights, and CPU-s:

| Set | tt | slow | fast |
|---|---|---|---|
| 1 | 0.631 LSB, 2,250 s | 0.437 LSB, 3,545 s | 0.418 LSB, 1,854 s |
| 2 | 0.472 LSB, 2,272 s | 0.394 LSB, 3,559 s | 0.724 LSB, 1,839 s |
| 3 | 0.488 LSB, 2,317 s | 0.529 LSB, 3,599 s | 0.618 LSB, 1,881 s |
| 4 | 0.656 LSB, 2,268 s | 0.511 LSB, 3,493 s | 0.678 LSB, 1,899 s |
| 5 | 0.452 LSB, 2,401 s | 0.422 LSB, 3,538 s | 0.545 LSB, 1,917 s |

Every set holds the conversion rows (2 LSB at tt, 4 LSB at every corner),
with 0.724 LSB at worst, the reach lies between 1.044 and 1.053 V, and the
longest conversion took 150.6, 344.7 and 90.4 ns at tt, slow and fast.
