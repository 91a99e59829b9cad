# Tracking: sampled error of the bootstrapped switch

The tracking bench (schematic, 2.0 Vpp differential 50 kHz sine from 500 ohm,
ten samples, best-fit gain and offset removed) misses its 0.5 LSB limit. The
held value is smaller than the input at large inputs, and a further part of
the error changes sign with the slope of the sine, as if the switch sampled
about 2.4 ns before the clock edge.

## Causes found

- About 0.3 LSB is charge injection that depends on the input level. The NMOS
  bulks are at VSS, so the threshold, and with it the channel charge left on
  the top plate, moves with the input. Held levels (the source stepped in
  mid-hold) gave 0.31 LSB.
- The slope term comes from the turn-off step itself, not from tracking lag
  (the top plate follows the source with about 0.5 ns of lag 1 ns before the
  edge). The boost at the sampling edge depends on the input's history: gate
  minus input differed by 9 mV between a sine and a held input at the same
  level. Two contributors were seen: a weak boost (gate minus input 0.95 to
  1.0 V at 1.2 V), which lets boot_top fall below VDD at low inputs so M6
  conducts during tracking, and a fight at turn-on, where M13/M14 still pull
  the gate down while M8 pulls it up and boot_bottom dips to -0.15 to -0.3 V.

## Attempts

All at tt on the tracking bench, schematic.

| # | Change | sampled_error_lsb | Result |
|---|---|---|---|
| 0 | first cut: M1 and M2 12 um each | 0.93 | baseline |
| 1 | M2 (top side) 5 um, M1 16 um | 0.71 | less injection; the whole-circuit run then stopped on 'timestep too small', so it was reverted |
| 2 | M6 0.15 um, M5 0.3 um | 0.68 | stress worse (M10 1.55 V) |
| 3 | attempt 2 with M7 4 um and M14 1 um | 1.03 | M7 pulls current from the input through M9 before the switch opens |
| 4 | M6 0.15 um alone | 0.68 | stress worse |

The first cut stands, with the junction perimeters corrected (see
junction-perimeters.md): 1.04 LSB at tt, 0.88 at slow and 3.11 at fast.

## Next

Keep M7 on until M9 has tied boot_bottom to the input, without M14 fighting
M8 (a delayed clock for M7, or a clamp on boot_bottom). Bring the gate down to
about VDD before the cascode node falls at turn-off. Raise the boost so that
boot_top stays above VDD at a 0 V input, then shrink M2 again.
