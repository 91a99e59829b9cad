# Comparator: false ready and late DECP at slow

The first ready detector fired at the slow corner while XP and XN were only
0.30 V apart, and DECP arrived 0.17 ns after BITCLK. The output common mode
of the PMOS-input latch rises to about 0.55 V at slow, and the sense NMOS of
the ready inverters (L = 0.5 um) switched below that. The SR latch was also
too weak to lead the clock.

Fix: sense NMOS lengthened to 1 um, NOR NMOS in the SR latch widened to
0.6 um, and four inverters placed between ready and BITCLK. The comparator
and loop bench (benches/comparator_loop.sp, schematic) then gave at least
0.80 V between XP and XN at ready and DECP 0.42 ns or more ahead of BITCLK
at all three corners.

The detector described here watched XP and XN through skewed inverters. It was
replaced by ready taken from the return-to-zero decision gates, which fire
only when one side is above and the other below its threshold
(decision-handoff.md).
