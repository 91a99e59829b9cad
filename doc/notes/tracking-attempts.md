# Tracking: sampled error of the bootstrapped switch

The tracking bench drives both sampling switches with a 2.0 Vpp differential
50 kHz sine from 500 ohm onto the CDAC, with a third switch on an input held at
VDD for the stress figure. Its post script fits gain, offset and one fixed
delay to the ten held values and reports the worst residual, the delay and the
largest terminal-pair voltage of any switch device.

## Causes found in the first cut

- About 2.4 ns of the first figures was a fixed aperture delay, which a fit of
  gain and offset alone counts as error. The fit now includes the delay.
- About 0.3 LSB was charge injection that depends on the input level (bulk at
  VSS, so the threshold moves with the input).
- The boost depended on the input's history: a weak boost let boot_top fall
  below VDD at low inputs so that M6 conducted while tracking, and at turn-on
  M14 still pulled the gate down while M8 pulled it up.
- At the fast corner most of the error was hold leakage through the top-side
  device (see hold-leakage.md).

## Attempts before the present design

All at tt on the tracking bench, schematic, with the fit of gain and offset
only.

| # | Change | sampled_error_lsb | Result |
|---|---|---|---|
| 0 | first cut: M1 and M2 12 um each | 0.93 | baseline |
| 1 | M2 (top side) 5 um, M1 16 um | 0.71 | less injection; the whole-circuit run then stopped on 'timestep too small', so it was reverted |
| 2 | M6 0.15 um, M5 0.3 um | 0.68 | stress worse (M10 1.55 V) |
| 3 | attempt 2 with M7 4 um and M14 1 um | 1.03 | M7 pulls current from the input through M9 before the switch opens |
| 4 | M6 0.15 um alone | 0.68 | stress worse |

## Attempts on the present design

From here the bench fits gain, offset and delay. The middle node is held at
VCM in hold and the top side is two stacked devices (see hold-leakage.md).
Each row is a hand run of the tracking deck on the schematic.

| # | Change | sampled_error_lsb | stress_vdd | Result |
|---|---|---|---|---|
| 5 | late clock (second inverter) for M10, late hold (third inverter) for M3 and for a second boot-bottom pull-down M21 | 0.26 tt | 1.46 tt | M13 1.75 V at turn-off with the overrange input at 1.32 V, boot_bottom still dips at turn-on |
| 6 | M13 4 um, M14 0.5/0.5 um, M8 0.5/0.5 um | 1.05 tt, 0.99 fast | 1.31 tt | with the gate pull-down weak, M7 pulled boot_bottom and, through M9, the input down by 30 mV while the switch was still on |
| 7 | M9 0.15/3 um, M12 on the late clock, late hold from a long-channel inverter | 0.075 tt, 0.043 fast | 1.58 tt | late hold, weakly driven, kicked to -0.67 V and +1.64 V by its own input edge; M8, M9 and M11 1.38 to 1.49 V while the gate lagged boot_bottom |
| 8 | gate pull-down enabled by late hold (a second device in series with M14), M12 on the cascode node | 0.41 tt, 0.68 fast | 1.10 tt | inputs above about 0.65 V turned off in the first step and lower ones in the second, with a different edge, so the error bent with the input |
| 9 | series device removed, a 4.5 um square MIM capacitor on late hold, M13 8 um | 0.47 tt, 4.5 fast | 1.09 fast | M11 held pass_gate low against the weak M12, so M8 stayed on and the gate fell with the whole boot capacitor; at fast M3 reached the plate at low inputs (+24 mV) |
| 10 | M12 back on the late clock, 0.2 um minimum length | 0.011 tt, 0.032 slow, 0.062 fast | 1.080 tt, 1.185 slow, 1.099 fast | met but for M13 at slow (1.28 V, overrange input) |
| 11 | M7 1 um, M21 4 um, M10 0.3 um, M9 L 1.5 um, M14 0.4/0.5 um, 10 fF on the middle node | 0.045 tt, 0.074 slow, 0.063 fast | 1.097 tt, 1.086 slow, 1.077 fast | met; the middle node no longer overshoots at turn-on |
| 12 | M8 4 um, M1 8 um, for more stress margin and a shorter track time constant | 0.029 tt, 0.098 slow, 0.22 fast | 1.068 tt | low inputs at fast lose less charge than the rest; reverted |
| 13 | M8 2 um, M7 0.8 um, M14 0.3/0.5 um, late-hold capacitor 5.5 um square, M19 L 0.8 um | 0.031 tt, 0.079 slow, 0.096 fast | 1.072 tt, 1.060 slow, 1.054 fast | present design |

## Present design

At the falling clock M7 pulls boot_bottom to VSS while M8 is still on, so the
gate falls with it from the input plus the boost to about VDD (step 1, which
opens the switch for inputs above about 0.65 V). M14, weak, lets the wide
cascode M13 bring the gate the rest of the way (step 2). The late hold rises
slowly on its capacitor, so M3 holds the middle node at VCM and M21 holds
boot_bottom only after the gate is down. At the rising clock M14 turns off
first, M10 then turns M8 on from the late clock, and M21 keeps boot_bottom at
VSS until the late hold falls, so boot_bottom never dips.

The residual error is the input dependence of the charge left on each plate at
turn-off. Single-ended, the held value less the input 1 ns before the edge
spans 0.8 mV at tt, 0.9 mV at slow and 1.2 mV at fast over the input range,
and most of that cancels between the two sides.

The figures of the configuration for the present design are in
bootstrap-stress.md.
