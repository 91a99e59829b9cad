# Bootstrap: terminal-pair voltages

Every device of the bootstrapped switch must keep abs(VGS), abs(VGD) and
abs(VDS) at or below 1.1 VDD at every instant, with the bulk at VSS. The
tracking bench's post script takes the largest of the three for every device
of the two sine switches and of a third switch whose input is held at VDD (the
overrange case), over the whole run, and divides it by the corner's VDD.

## Causes in the first cut

The first cut reached 1.54 V at tt against 1.32 V, 1.62 V at fast against
1.45 V, and 1.79 V with the overrange input.

- M10 and M12, 1.50 to 1.54 V at the rising clock: M8 connected the
  discharged gate to boot_top while nothing held boot_bottom, which was
  dragged to about -0.3 V.
- M13, 1.47 V (1.64 V overrange) at the falling clock: M14 pulled the cascode
  node to 0 V while the gate was still at the input plus the boost.
- M1 to M3, about 1.44 V drain to source in hold, with the middle node pulled
  to VDD and the input near 0 V.

## Fix

- At turn-on, M14 turns off from the first clock inverter, M8 turns on one
  inverter later (M10 on the late clock), and M21 holds boot_bottom at VSS
  until the late hold falls, after the gate has risen.
- At turn-off, M7 first pulls boot_bottom to VSS with M8 still on, so the gate
  falls to about VDD. M14 is weak and M13 wide, so the cascode node stays high
  while the gate is above VDD and M13 never sees much more than the boost.
- M8 is wide enough that the gate follows boot_bottom without lagging it by
  more than about 0.2 V, because the lag adds to the boost across M8, M9 and
  M11.
- The late hold node carries a MIM capacitor, so the input edge of its weak
  inverter cannot kick it below VSS or above VDD.
- A 10 fF MIM capacitor on the middle node keeps it from overshooting the
  input at turn-on (seen at 1.23 V with a 1.08 V input at slow).
- The middle node is held at VCM in hold, not at VDD.

The overrange input is now VDD at every corner (1.32 V at fast). A fixed
1.32 V input at slow (VDD 1.08 V) puts 1.32 V from VIN to the grounded gate of
M1 and M9 in hold, above 1.1 VDD whatever the switch does.

## Result

The table below gives the tracking bench's figures for the present design
(schematic, `signoff sim` of the tracking bench).

| Corner | stress_vdd | Worst device | Voltage |
|---|---|---|---|
| tt, 1.20 V, 27 C | 1.072 | M9, gate to drain, overrange switch | 1.287 V |
| slow, 1.08 V, -20 C | 1.060 | M9, gate to drain, overrange switch | 1.145 V |
| fast, 1.32 V, 70 C | 1.054 | M9, gate to drain, overrange switch | 1.391 V |

The worst pair at each corner is the gate's lag behind boot_bottom in the
first turn-off step, added to the boost.
