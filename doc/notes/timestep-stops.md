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

## Fix

Not settled. Steps of at most 0.1 ns through the regeneration remove this
stop. A 0.1 ns largest step over the whole run cost four times the CPU
time in an earlier run. A circuit change that shortens the slow approach to the latch's
firing was not tried.

The new settling delay (a kit resistor charging a cap_cmim into a NAND) has
no starved device, but it does not act on this mechanism, since the old chain
was idle at the stop. The new comparator and ready loop, put into the
committed circuit with its old logic, ran the same slow deck to 3 us without
a stop, through the twelve decisions of the first conversion. That is one run,
and any change of timing moves the stops, so it does not show that the
mechanism is gone.
