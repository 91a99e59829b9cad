# Bootstrap: terminal-pair voltages above 1.1 VDD

The tracking bench prints the largest abs(VGS), abs(VGD) and abs(VDS) of every
bootstrap device. The first cut reaches 1.54 V at tt against 1.32 V, 1.62 V at
fast against 1.45 V, and 1.79 V with the overrange input at 1.32 V.

- M10 (gate to source) and M12 (gate to drain), 1.50 to 1.54 V, at the rising
  clock: when M8 connects the discharged gate node to boot_top, boot_top drops
  about 0.2 V and drags boot_bottom, and pass_gate through M10, to about
  -0.3 V faster than M7 holds it.
- M13, 1.47 V (1.64 V overrange), at the falling clock: M14 pulls the cascode
  node to 0 V while the gate is still at input plus boost. The cascode only
  protects M13 while tracking.
- M1 to M3, about 1.44 V drain to source, in hold, when the middle node is
  pulled to VDD while the input is near 0 V.

Not fixed yet. The same turn-on and turn-off sequencing that the tracking
error needs (tracking-attempts.md) is the fix to pursue for M10, M12 and M13.
