# Settling: slow tail through the VCM switches

The settling bench (schematic, slow corner) first gave 0.85 to 0.91 LSB. After
the MSB switched, both top plates overshot by about 90 mV and came back with a
time constant of about 4 ns, so the second comparison still saw 1.7 mV of the
tail.

Cause: the other bottom plates are held at VCM = 0.5 V by transmission gates
of W = 1 um (NMOS) and 2 um (PMOS). At ss, 1.08 V and -20 C the NMOS has only
0.58 V of gate drive and the PMOS is almost off, so those plates follow the
top-plate step and recover slowly.

Two changes were tried first without effect: holding the comparator's tail at
VSS in reset (0.91 LSB) and widening the reset of the comparator's integration
nodes to 1.5 um (0.85 LSB). The second stays in, because it empties those
nodes well inside the reset phase.

Fix: VCM gate widened to 4 um, two fingers, on both devices. The bench then
gave 0.0033 LSB at slow with an 18.1 ns window, and 5.1e-6 LSB in the whole
run of the configuration, after the junction perimeters were corrected as
well.

The driver was later cut to 14 MOSFETs (reference-short.md). Its VCM path is
now a single NMOS of 8 um in four fingers, which settles the MSB plate from
VCM to a reference within 1.8 ns at slow. The return to VCM takes 19 ns at
slow and falls in the tracking phase. The settling row stays met (0.0085 LSB
at slow, schematic, signoff sim of 2026-12-23).
