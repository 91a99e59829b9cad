# CDAC array layout

## 1. Placement

The array is drawn by one Magic script, layout/cdac_array.tcl, from two cells
that the kit's own cap_cmim generator makes: the unit of 3.6 um square and the
bridge capacitor Ca of 3.72 um square. `make layout` writes
build/layout/cdac_array.gds, and `make layout-png` draws
doc/images/cdac_array.png from it.

Side P fills the left half and side N the right half as its mirror image, so
the two sides see the same wiring. Each half holds 8 columns and 6 rows of
sites on a 5.2 um pitch. Rows 2 and 3 hold the 16 LSB-side units (C8 to C11
and the dummy), and rows 0, 1, 4 and 5 hold the 31 MSB-side units and Ca.
Every capacitor is placed common-centroid about the centre of its half: a
site and its mirror through that centre hold the same capacitor. Where a
capacitor has an odd number of units, its last unit shares a mirrored pair
with another one, in the pairs C2 with C4, C11 with the dummy, and C7 with Ca.
Ca sits at the outer end of row 4, beside the LSB rows. A ring of 48 dummy
units, both plates on VSS, surrounds the array.

The table below gives the placement of side P, with column 0 outermost and
row 5 at the top. D is the LSB-side dummy and A is Ca.

| Row | Col 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 5 | C3 | C1 | C2 | C1 | C6 | C2 | C1 | C3 |
| 4 | A | C1 | C2 | C1 | C4 | C4 | C5 | C1 |
| 3 | D | C8 | C8 | C9 | C10 | C8 | C8 | C9 |
| 2 | C9 | C8 | C8 | C10 | C9 | C8 | C8 | C11 |
| 1 | C1 | C5 | C4 | C2 | C1 | C2 | C1 | C7 |
| 0 | C3 | C1 | C2 | C6 | C1 | C2 | C1 | C3 |

## 2. Wiring

Top plates are joined on TopMetal1. Each MSB row has a strap over its units
that runs to a vertical spine at the inner end of the half, and the two LSB
rows are joined to each other and to Ca's top plate at the outer end. The LSB
rows stand one pitch further from the MSB rows than the rows of each group do
from each other, and the spines stand 2.8 um from the units' Metal5. Ca's
bottom plate reaches the row-5 strap through a Metal5 tab and two TopVia1 cuts
beside the units.

Each bottom plate drops through Via4 to a Metal4 track of its net under its
row, and the tracks run outward to one Metal3 trunk per net beside the ring.
The 22 driver pins are the trunk ends at the bottom edge. Both VCM trunks are
joined by a Metal4 line below the ring. Every port is a label on metal in the
top cell, with the schematic's names: TOPP and TOPN on the spines, LSBP and
LSBN on the LSB links, the bottom plates and VCM on Metal3, VSS on the ring.

## 3. Area

The cell measures 131.9 um by 53.6 um, 7,069.8 um2 as `signoff run
signoff/cdac_array.toml` gives it (cdac_array.area_um2).

## 4. Extracted figures

The figures below are from the extracted layout, in the run `signoff run
signoff/cdac_array.toml` of 2026-12-23, which ended with `SIGNOFF PASS
cdac_array: 5 passed; not applicable: lock, lef, rebuilt, goals`. DRC found no
error in the kit's KLayout deck, and LVS matched the schematic. The cdac_weights
bench runs benches/cdac_weights.sp on the extracted array through
scripts/cdac_weights.py. The two sides give the same figures to the fourth
digit, so one column stands for both.

| Figure | tt | slow | fast |
|---|---|---|---|
| Weights C1 to C7 (LSB) | 185.86, 108.21, 62.67, 46.49, 31.13, 30.86, 15.51 | 186.37, 108.53, 62.78, 46.62, 31.20, 30.95, 15.55 | 185.24, 107.83, 62.54, 46.34, 31.04, 30.74, 15.46 |
| Weights C8 to C11 (LSB) | 8.408, 4.230, 2.104, 1.076 | 8.376, 4.211, 2.096, 1.070 | 8.447, 4.252, 2.114, 1.083 |
| C_T (fF) | 660.9 | 723.0 | 598.8 |
| Top-plate parasitic (fF, share of C_T) | 15.88, 2.40% | 15.88, 2.20% | 15.88, 2.65% |
| LSB-node parasitic (fF, share of 16 Cu) | 2.99, 0.91% | 2.99, 0.83% | 2.99, 1.01% |
| Bridge with its strays (Cu) | 1.178 | 1.168 | 1.190 |
| shortfall_lsb, at C11 | 0.0759 | 0.0697 | 0.0833 |

The locked shortfall row is met with 0.0833 LSB at fast against 0.4 LSB. The
top-plate parasitic stays under the 3% of the plan and the LSB-node parasitic
under 2.5%. A plate's parasitic here is all that it holds besides its own
bottom plates and the bridge. The strays between TOPP and LSBP act as part of
the bridge, which is why the bridge is 1.18 Cu against the drawn 1.07 Cu. The
LSB-side weights lie about 5% above their nominal values and the MSB-side
weights about 3% below theirs, so the LSB-side steps overlap slightly. Mismatch
was not simulated.

## 5. Faults met and their fixes

The first extraction did not match: the two LSB rows were joined only to Ca
and not to each other, so LVS found LSBP short of a top plate. The LSB link
now runs from row 2 to Ca.

LVS also refused the schematic's estimated wire loads as ideal elements. They
are removed from the schematic, whose wire loads now come from the extraction,
and VSS remains a port that holds the dummy ring.

The first placement, with all rows on one pitch, the spines 0.9 um from the
units and a C9 unit under Ca, gave a shortfall of 0.94 LSB at C9 (hand run of
the deck on `signoff extract` at tt). Ca's Metal5 is on TOPP and lay 0.34 um
from that unit's bottom plate, and the TopMetal1 strays made the bridge
1.37 Cu. The dummy now takes that site, the spines moved to 2.8 um, and the
LSB rows stand further from the MSB rows. The table below gives hand runs at
tt of the same deck with the extra distance between the groups as the only
change, made before the bottom-plate tracks were narrowed to 0.3 um.

| Extra distance (um) | shortfall_lsb | Top-plate share | LSB-node share |
|---|---|---|---|
| 0 | 0.257 | 2.22% | 0.62% |
| 2.0 | 0.135 | 2.21% | 0.68% |
| 4.0 | 0.091 | 2.32% | 0.82% |
| 5.2 | 0.076 | 2.39% | 0.91% |
| 6.0 | 0.005 | 2.67% | 1.42% |

One pitch (5.2 um) was kept, because it leaves the LSB-node parasitic under
1% and keeps the sites on a grid.

A plain deck was refused at first, because it never uses {vdd} and the locked
row gives no reason why. The array has no supply, so the bench is a command
that writes the deck on the tool's header and the extracted netlist, as the
macro's weight bench does.

## 6. Planted fault

The patch tests/cases/fault_layout_c9_dummy.patch wires one unit of C9 on
each side to the dummy's VCM bus instead of its own, as a slip in the
placement table would. It is a [[fault]] of signoff/cdac_array.toml, and the
run of section 4 reported it caught by spec:shortfall with 1.0546 LSB at fast.

## 7. Open items

The extracted wiring is heavier than the schematic's estimates of 3 fF on each
top plate and 0.5 to 6 fF on each bottom plate. The table below gives each
net's extracted wiring capacitance (side P) at tt, in total and to VSS and the
substrate.

| Net | Wiring (fF) | To VSS and substrate (fF) |
|---|---|---|
| TOPP | 36.6 | 12.5 |
| LSBP | 13.3 | 2.8 |
| BP1 | 69.1 | 14.2 |
| BP2 | 61.0 | 6.6 |
| BP3 | 39.8 | 6.5 |
| BP4 | 28.6 | 2.2 |
| BP5 | 25.2 | 2.3 |
| BP6 | 25.3 | 5.5 |
| BP7 | 11.8 | 2.4 |
| BP8 | 33.6 | 4.5 |
| BP9 | 36.5 | 3.1 |
| BP10 | 27.6 | 2.4 |
| BP11 | 14.8 | 2.0 |
| VCM | 29.5 | 14.4 |

Most of the bottom-plate wiring couples one bottom plate to another, through
the Metal4 tracks under the units' plates and the parallel tracks and trunks.
It does not move the weights, but it loads the drivers, so the settling and
droop benches must be run on the extracted array before their figures stand
for the drawn one.
