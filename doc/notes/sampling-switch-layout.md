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
