# ortolan-sar datasheet

## 1. Description

ortolan-sar is a 10-bit, 100 kS/s fully differential successive-approximation ADC hard macro
for IHP SG13G2 at 1.2 V. The input is sampled on the top plates of a split-capacitor CDAC by two
bootstrapped switches. A StrongARM comparator with return-to-zero decision gates decides on the
top-plate difference, and an asynchronous loop clocks twelve bit cycles after each falling CLK edge. The
macro outputs the twelve raw decisions. Codes are reconstructed outside the macro with nominal
weights, or with weights measured in the test mode.

## 2. Pins

The macro's pins are listed below. Digital pins are 1.2 V CMOS.

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | analog in | differential input, 0 to 1.0 V each about VCM, 2.0 Vpp differential full scale |
| VREFP, VREFN, VCM | analog in | references, 1.0 V, 0 V and 0.5 V |
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | sample clock: high tracks, the falling edge samples; high at least 200 ns, low at least 800 ns |
| RST_N | in | asynchronous reset, active low |
| TEST_EN, TEST_CAP[3:0] | in | weight-measurement mode and the capacitor measured (1 to 11; 12 measures C1 with C1 left at VCM during the conversion), registered on the rising CLK edge that starts a pair |
| DOUT[11:0] | out | decisions of the last conversion, DOUT[11] first; valid while DONE is high |
| DONE | out | rises after the twelfth decision is stored, falls after CLK rises |
| TEST_SIGN | out | half of the pair that DOUT belongs to (0 positive, 1 negative); changes only when a conversion's last decision is stored |

## 3. Operation

### 3.1 Conversion

While CLK is high, the top plates follow the inputs, every bottom plate is at VCM and the LSB-side
nodes are held at VCM. The falling CLK edge opens the bootstrapped switches. Two kit delay cells
later the LSB-node reset opens, and two more later CONV_EN rises. The loop then raises CLKC and
the comparator decides. Its decision gates raise DECP or DECN, never both, and both return to
zero while CLKC is low. Ready is DECP or DECN, and BITCLK follows it through two slow inverters.
BITCLK advances a thermometer of finished cycles, and the rising flag of cycle k closes the
latch that stores that cycle's decision and moves capacitor k of each side from VCM to a
reference (P side to VREFN and N side to VREFP when the P input was higher). A kit resistor
charging a kit capacitor keeps CLKC low for the CDAC's settling window, about 10 ns at tt and
17 ns at slow. After the twelfth decision DONE rises and the loop stops. A rising CLK drops
CONV_EN and clears the cycle flags at once, so a conversion that has not finished costs one code
and never hangs the macro.

After reset no conversion starts before a falling CLK edge, so the plates are never converted
unsampled. CLK must be low for at least 300 ns after VDD is up, so that the boot capacitors are
charged before the first sample. They charge only while CLK is low.

The nominal weights are given below in LSB of 1.953 mV. The value of a conversion is the sum of
(2 b_k - 1) w_k over the eleven capacitors plus half of (2 b_12 - 1).

| Decision | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Capacitor (Cu) | 12 | 7 | 4 | 3 | 2 | 2 | 1 | 8 | 4 | 2 | 1 | none |
| Weight (LSB) | 192 | 112 | 64 | 48 | 32 | 32 | 16 | 8 | 4 | 2 | 1 | 0.5 |

C8 to C11 sit on the LSB-side node behind the bridge capacitor Ca = 16/15 Cu, with a 1 Cu dummy
at VCM. Cu is a 3.6 um square cap_cmim of 20 fF, so C_T is about 640 fF a side.

### 3.2 Weight measurement

With TEST_EN high, the capacitor chosen by TEST_CAP (1 to 11) is measured in pairs of samples.
While the input is tracked, that capacitor's bottom plates are held at the references (P side at
VREFN and N side at VREFP for the positive half, swapped for the negative half). They return to
VCM with CONV_EN, after the sampling switches and the LSB-node reset have opened, and the first
comparison comes one settling window later. The conversion therefore sees the input plus or minus the
capacitor's weight, and half the mean difference of a pair's reconstructed codes is the weight.
No bottom plate is ever left floating, so every plate stays between VREFN and VREFP at any input.

Code 12 measures C1 and keeps C1 at VCM through the conversion, so that the other capacitors
(319 LSB together) digitise its weight. With C1 used in the conversion, a pair whose two halves
take opposite first decisions returns the nominal 192 LSB whatever C1 weighs.

The halves run + - - + over two pairs, so the slope of a slow input cancels between pairs.
TEST_EN and TEST_CAP are taken only at the rising CLK edge that starts a pair, and a change
restarts the sequence at the positive half. Pairs whose input plus or minus the weight leaves the
reach are excluded by the estimator. The input must be held near mid-scale while a capacitor is
measured. At held inputs of +0.93 V and -0.93 V, C1 pairs on transistors read 4.2 to 4.3 LSB away
from charge balance at the fast corner and at ff, 1.08 V, 70 C, because one decision of the half
close to the edge of the reach went the other way (benches/large_input.toml, schematic blocks with
the extracted array, doc/notes/large-input-weights.md).

## 4. Characteristics

The figures below are from the transistor schematics of every block with the CDAC array drawn and
extracted. The whole-circuit rows (code error, conversion time, power and weight) are from `.ci/run`
of 2026-12-23 on a clean clone of commit 3698f1d, with the power split by supply from a hand run of
the same tt deck. The block rows are from `signoff sim` runs of 2026-12-23 through
signoff/ortolan.toml, and the array rows from `signoff run signoff/cdac_array.toml`. Rows still open are listed in signoff/pending with
their reasons.

| Row | Limit | Corner | Figure | Bench |
|---|---|---|---|---|
| Code error after best fit, eight held inputs | 2 LSB (tt), 4 LSB | tt, slow, fast | 1.169, 1.307, 1.151 LSB | conversion |
| Conversion time, CONV_EN to DONE | 700 ns (plan) | tt, slow, fast | 192, 414, 113 ns | conversion |
| Power at 100 kS/s | 15 uW | tt | 1.866 uW (VDD 1.795, VREFP 0.065, VCM 0.006) | conversion |
| Power at 100 kS/s | none | slow, fast | 1.3975 uW, 3.7605 uW (hand runs of the sign-off decks, doc/notes/timestep-stops.md) | conversion |
| C1 weight, transistors against model procedure | 0.5 LSB | tt, slow, fast | 190.875 against 190.875, 191.375 against 191.250, 190.750 against 190.750 LSB | weight |
| LSB-side shortfall of the extracted array | 0.4 LSB | tt, slow, fast | 0.076, 0.070, 0.083 LSB | cdac_weights |
| MSB settling within the loop delay | 0.5 LSB | slow | 0.0080 LSB | settling |
| Top-plate droop from the sampling edge through a conversion | 0.5 LSB | fast | 0.263 LSB | droop |
| Sampled error, 50 kHz full-scale sine | 0.5 LSB | tt, slow, fast | 0.032, 0.078, 0.080 LSB | tracking |
| Fitted aperture delay | 3 ns | tt, slow, fast | 0.90, 2.15, 0.90 ns | tracking |
| Largest bootstrap terminal-pair voltage | 1.1 VDD | tt, slow, fast | 1.072, 1.060, 1.054 VDD | tracking |
| Comparator noise, estimate from .noise | 300 uV | tt, slow, fast | 213, 162, 277 uV | comparator_noise |
| BITCLK after DECP settles | at least 0.3 ns | tt, slow, fast | 0.68, 0.89, 0.58 ns | comparator_loop |
| DECP held after the register clock | at least 0.3 ns | tt, slow, fast | 0.82, 1.70, 0.57 ns | comparator_loop |
| VREFP current, UP and DN both high | 10 nA | tt, slow, fast | 0.00013, 0.000015, 0.0035 nA | switch |

The comparator and the loop draw about 437 fJ and 327 fJ a cycle at tt (comparator_loop bench),
about 0.9 uW together at 100 kS/s. The C1 weight on the extracted array is 185.9 LSB at tt
(cdac_weights), against the nominal 192 LSB, because the array's wiring adds to C_T (its top-plate
parasitic alone is 2.4% of C_T at tt). The weight row reconstructs with nominal weights, as a tester
would before calibration, and reads 190.9 LSB on transistors and in the model procedure alike.

On four mismatch samples at tt (benches/mismatch.toml, schematic blocks with the extracted array)
the C1 weight on transistors was 191.625, 191.750, 191.750 and 191.500 LSB against 190.750, 191.375,
191.500 and 190.875 LSB from the model procedure: 0.875, 0.375, 0.250 and 0.625 LSB apart, two of them
over the row's 0.5 LSB. On each sample's own weights they agree within 0.181 LSB. With an input
offset of 0.3 to 2.3 LSB for each sample added, which the procedure leaves out, the procedure gives
every half bit for bit as the transistors do (doc/notes/weight-mismatch.md). The model that
carries each sample's comparator offset is still to come, so the row on samples is open.

The array measures 131.9 um by 53.6 um (7,070 um2). Its top-plate parasitic is 2.20 to 2.65% of
C_T and its LSB-node parasitic 0.83 to 1.01% of 16 Cu over the three corners (doc/notes/cdac-layout.md).

## 5. Blocks

| Cell | Contents |
|---|---|
| sar_bootstrap | bootstrapped NMOS switch, an input-side device and a stacked plate-side pair with the middle node held at VCM in hold; sequenced turn-on and turn-off; 16 um square boot capacitor; 21 MOSFETs |
| cdac_array | both sides of the CDAC, every unit its own cap_cmim, drawn in layout/cdac_array.tcl (131.9 um by 53.6 um, common-centroid by capacitor, ring of 48 dummies) and simulated from its extraction |
| cdac_switch | bottom-plate driver to VREFP, VCM and VREFN with interlocked gates, VCM with UP and DN both high, 14 MOSFETs, 22 instances |
| cdac_reset | VCM switches of the two LSB-side nodes |
| comparator | PMOS-input StrongARM latch with return-to-zero decision gates, 32 MOSFETs |
| ready_loop | ready from DECP or DECN, BITCLK driver, resistor and capacitor settling delay, CLKC gate, 18 MOSFETs |
| sar_logic | conversion control and test-mode sequencing, 142 sg13g2 cells from Yosys (1,476 MOSFETs) |
