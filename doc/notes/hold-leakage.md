# Hold leakage of the sampling switch

The sampling switch is an input-side device (M1) and a plate-side stack (M16
and M2) in series, all with their gates on the bootstrapped gate node. In hold
the gate is at VSS and M3 holds the middle node between M1 and the stack at
VCM, so the stack sees at most the distance of its plate from VCM.

## Cause

In the first cut M3 pulled the middle node to VDD in hold. With a sample near
0 V the top-side device then had 1.36 V across it at VGS = 0, and at ff, 70 C
a sample at 0 V drifted 0.78 LSB from 5 to 25 ns and 3.5 LSB by 100 ns
(about 40 nA).

Holding the middle node at VCM alone does not cure it. At VGS = 0 the device
stays in subthreshold and cutting VDS lowers the current only through DIBL,
8 to 24 times, which leaves 2 to 5 nA. In this kit a longer channel leaks
more, not less: at ff, 70 C, VGS = 0 and VDS = 0.66 V a 3 um device leaks
2.6 nA at L = 0.13 um, 7.5 nA at 0.2 um and 14 nA at 0.3 um (DC runs of the
device alone).

## Fix

- M3 holds the middle node at VCM, and it turns on only from the late hold,
  after the gate is down. The cell has a VCM port for it.
- The plate side is two minimum-length 2 um devices in series. Their inner
  node settles where both leak the same, which leaves the stack at 0.433 nA
  at ff, 1.32 V, 70 C with VGS = 0 and VDS = VDD/2 (a single 2 um device
  leaks 1.53 nA there). A DC run of the whole cell in hold, plate at 0 V and
  VCM at 0.66 V, gives 0.434 nA into the plate.

The cell's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| VIN | in | input, through the source impedance |
| VOUT | out | top plate of the CDAC |
| CLK | in | high to track, the falling edge samples |
| VCM | in | holds the middle node in hold |
| VDD, VSS | supply | supplies, with every NMOS bulk on VSS |

The stack costs track speed. With 500 ohm at the source and the CDAC's load
(640 fF at tt, 700 fF at slow, 580 fF at fast) a 0.5 V step settles with a
time constant of 1.07 to 1.20 ns at tt, 1.46 to 1.75 ns at slow and 0.88 to
0.95 ns at fast (schematic, hand runs). The tracking row is met at every
corner with it (tracking-attempts.md).

## Droop

The droop bench samples the inputs of -0.93 V, +0.93 V and mid-scale, then
moves the bottom plates through the decisions that the nominal weights give
for that input, one pair every 50 ns, and compares the top-plate difference
1.0 us after the sampling edge with the held difference plus the steps the
array made. At fast (schematic) the worst droop is 0.282 LSB, at +0.93 V and
-0.93 V, and 0.009 LSB at mid-scale.

While the plates are still, the switch on the low side passes 0.33 nA out of
its top node on average and the high side 0.02 nA. Most of the low side's
current is the stack's inner node recovering: the turn-off leaves it about
0.12 V below VSS at fast (seen in the tracking bench), so M2 conducts from the
plate until the inner node has come back.
