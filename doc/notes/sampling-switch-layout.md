# Sampling switch drawn

## Drawing

layout/sar_bootstrap.tcl draws one sampling switch (sar_bootstrap) in Magic from the kit's device
generators. The 21 MOSFETs stand in one row, each in its own guard ring, with the clock inverters
at the far end so that no clock track reaches the span of the input and output tracks. The
sampling device M1 and its stack (M16, M2) end the row beside the boot capacitor. Contacts rise
to a channel of Metal2 and Metal3 tracks above the row and gates drop to a channel below, with
Metal4 links between them. The gate node takes the track next to the devices in both channels,
and VOUT the farthest, with VSS between it and VIN. At the kit generator's default spacings the
narrow devices broke the kit's rules (Metal1 too near the gate contact, pSD too near the gate), so
the script moves the gate contact and the ring further out for every device and lengthens narrow
contact strips to Metal1's minimum area.

## Results

`signoff run signoff/sar_bootstrap.toml` of 2026-12-24 on the working tree after commit 80e08f2:

| Check | Result |
|---|---|
| DRC (kit KLayout deck) | 0 errors |
| LVS | open: the schematic holds twelve estimated wire loads, which no layout can match |
| Device match (`signoff extract`, loads left out) | circuits match uniquely |
| Area | 3,538 um2 (about 83 by 42 um) |
| Extracted wiring | 122.2 fF in all |
| Tracking row, extracted switch alone on 640 fF of cap_cmim | 0.107, 0.152 and 0.071 LSB at tt, slow and fast (limit 0.5 LSB) |

The table below gives the extracted wiring of the nodes that carry an estimated load in the
schematic, against that estimate.

| Node | Extracted | Schematic estimate |
|---|---|---|
| gate | 15.8 fF | 2 fF |
| boot_top | 13.5 fF | 2 fF |
| boot_bottom | 21.8 fF | 2 fF |
| middle | 8.5 fF | 1 fF |
| inner | 3.7 fF | 0.5 fF |
| VOUT | 2.3 fF | 1 fF |
| VIN | 10.6 fF | 1 fF |

The gate node carries eight times its estimate, mostly on its long lower track and its Metal4
link, which lowers the boost against the boot capacitor. The tracking row still holds at every
corner. The macro's benches still run on the schematic switch with its estimated loads, so the
loads stay in the schematic until signoff/ortolan.toml takes the extracted switch, and LVS stays
open until then. The single row is long, so sharing guard rings or a second row would shrink the
cell and shorten the gate track. The 50 us tracking case, the device-stress rows and the crossing
corners were not run on the drawn switch.

## Tracking through 50 us (schematic switch)

benches/tracking_long.sp runs the switches, array and loads of the tracking bench with CLK high
for 50 us in a 100 us period and a 2.0 Vpp differential sine at 3/7 of 10 kS/s (4.29 kHz), so the
seven samples fall at evenly spread phases. scripts/tracking_long_post.py fits gain, offset and
one delay as the tracking bench does and prints the lowest boot voltage (gate less input of the
sampling device 1 ns before each edge). `signoff sim signoff/ortolan.toml tracking_long --corner
tt,slow,fast` of 2026-12-24, schematic switch:

| Corner | Sampled error | Fitted delay | Lowest boot voltage | CPU time |
|---|---|---|---|---|
| tt | 0.042 LSB | 5.2 ns | 1.061 V | 61 s |
| slow | 0.091 LSB | 3.7 ns | 0.993 V | 53 s |
| fast | 0.288 LSB | 45.1 ns | 0.845 V | 59 s |

The sampled error meets 0.5 LSB at every corner only because the fit takes up a delay far beyond
the 0.6 to 1.1 ns of the 100 kS/s bench. Refitted with the delay held at 0 and 5 ns, the fast
record errs by 0.80 and 0.73 LSB, while tt and slow stay at or below 0.14 LSB. So the row
tracking_long_delay bounds the fitted delay at 3 ns, as aperture_delay does, and it is not met.

The cause is the boot node's leakage at fast. In runs of the cell alone at fast (VIN 0.95 V, gate
at 2.05 V) it loses about 3.3 nA: M6, a 1 um PMOS at VGS = 0, leaks about 1.6 nA from boot_top to
VDD once boot_top is above VDD; gate tunnelling takes about 1.35 nA (M9 0.64 nA with the full boost
across its 0.15 by 1.5 um gate, M1 0.35 nA, M2 and M16 0.17 nA each), and M13 0.22 nA. Over 50 us
near +1 V the boot droops by about 0.35 V, while at low inputs M6 tops it up again. The held value
less the input follows the boot voltage, from -5.8 mV at 0.85 V to -9.6 mV at 1.26 V, so the error
follows the input's history over the track and lines up with its slope. Hand runs at fast on
copies of the netlist:

| Variant | Error, delay fitted | Error, delay 5 ns | Lowest boot | Tracking bench tt, slow, fast |
|---|---|---|---|---|
| As drawn | 0.288 LSB | 0.729 LSB | 0.845 V | 0.031, 0.081, 0.084 LSB |
| M6 0.3 um | 0.129 LSB | 0.426 LSB | 0.929 V | 0.030, 0.081, 0.084 LSB |
| M6 0.3 um, boot capacitor 19.6 um square | 0.110 LSB | 0.317 LSB | 1.008 V | 0.032, 0.093, 0.134 LSB |
| M6 two 1 um in series, boot capacitor 22.6 um square | 0.154 LSB | 0.281 LSB | 1.056 V | stress fails: 1.214 VDD at slow |

With M6 at 0.3 um the fitted delay is still 32 ns at fast, so the mend must also cut the gate
tunnelling, most of it in M9, whose 1.5 um length keeps the switch's draw from the input small.
None of these is applied yet.
