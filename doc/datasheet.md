# ortolan-sar datasheet

## 1. Description

ortolan-sar is a 10-bit, 100 kS/s fully differential successive-approximation ADC hard macro
for IHP SG13G2 at 1.2 V. The input is sampled on the top plates of a split-capacitor CDAC by two
bootstrapped switches. A StrongARM comparator with a holding SR latch decides on the top-plate
difference, and an asynchronous loop clocks twelve bit cycles after each falling CLK edge. The
macro outputs the twelve raw decisions. Codes are reconstructed outside the macro with nominal
weights, or with weights measured in the test mode.

## 2. Pins

The macro's pins are listed below. Digital pins are 1.2 V CMOS.

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | analog in | differential input, 0 to 1.0 V each about VCM, 2.0 Vpp differential full scale |
| VREFP, VREFN, VCM | analog in | references, 1.0 V, 0 V and 0.5 V |
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | sample clock: high tracks, the falling edge samples; high at least 1 us, low at least 1.5 us |
| RST_N | in | asynchronous reset, active low |
| TEST_EN, TEST_CAP[3:0] | in | weight-measurement mode and the capacitor measured, registered on the rising CLK edge that starts a pair |
| DOUT[11:0] | out | decisions of the last conversion, DOUT[11] first; valid while DONE is high |
| DONE | out | rises after the twelfth decision, falls after CLK rises |
| TEST_SIGN | out | half of the pair that DOUT belongs to (0 positive, 1 negative); read with DOUT |

## 3. Operation

### 3.1 Conversion

While CLK is high, the top plates follow the inputs, every bottom plate is at VCM and the LSB-side
nodes are held at VCM. The falling CLK edge opens the bootstrapped switches. About 2 ns later
(a chain of six kit delay cells) the LSB-node reset opens and CONV_EN rises. The loop then raises
CLKC, the comparator decides, and BITCLK stores the decision and moves capacitor k of each side
from VCM to a reference (P side to VREFN and N side to VREFP when the P input was higher). The
delay chain keeps CLKC low for about 18 ns, which is the CDAC's settling window. After the twelfth
decision DONE rises and the loop stops. A rising CLK clears the decisions, so a conversion that
has not finished costs one code and never hangs the macro.

CLK must be low for at least 300 ns after VDD is up, so that the boot capacitors are charged
before the first sample. They charge only while CLK is low.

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
VCM just after the sampling edge. The conversion therefore sees the input plus or minus the
capacitor's weight, and half the mean difference of a pair's reconstructed codes is the weight.
No bottom plate is ever left floating, so every plate stays between VREFN and VREFP at any input.

Code 12 measures C1 and keeps C1 at VCM through the conversion, so that the other capacitors
(319 LSB together) digitise its weight. With C1 used in the conversion, a pair whose two halves
take opposite first decisions returns the nominal 192 LSB whatever C1 weighs.

The halves run + - - + over two pairs, so the slope of a slow input cancels between pairs.
TEST_EN and TEST_CAP are taken only at the rising CLK edge that starts a pair, and a change
restarts the sequence at the positive half. Pairs whose input plus or minus the weight leaves the
reach are excluded by the estimator.

## 4. Characteristics

The figures below are from the schematic (transistors with junction areas and estimated wire
loads), measured by the whole `signoff run signoff/ortolan.toml` in `.ci/run` on 2026-12-22.
Rows still open are listed in signoff/pending with their reasons.

| Row | Limit | Corner | Figure | Bench |
|---|---|---|---|---|
| Code error after best fit | 2 LSB | tt | 122.7 LSB, missed | conversion |
| Power at 100 kS/s | 15 uW | tt | 85.8 uW, missed | conversion |
| C1 weight, transistors against model procedure | 0.5 LSB | fast | 0.125 LSB (192.125 against 192.000) | weight |
| MSB settling within the loop delay | 0.5 LSB | slow | 5.1e-6 LSB | settling |
| Top-plate droop over 1 us | 0.5 LSB | fast | 0.0024 LSB | droop |
| Sampled error, 50 kHz full-scale sine | 0.5 LSB | tt, slow, fast | 1.01, 0.86, 3.02 LSB, missed | tracking |
| Comparator noise, estimate from .noise | 300 uV | tt, slow, fast | 221, 162, 277 uV | comparator_noise |

The conversion and weight runs at the other corners stopped in ngspice before they gave a
figure. CDAC weights from the weight bench's AC run at tt are 191.1, 111.5, 63.7, 47.8, 31.9,
31.9, 15.9, 7.92, 3.96, 1.98 and 0.99 LSB, 0.5% below nominal from the estimated wire loads.

## 5. Blocks

| Cell | Contents |
|---|---|
| sar_bootstrap | bootstrapped NMOS switch, two devices in series with the middle node pulled to VDD in hold, so the top-side device is off at VGS = -0.5 V; 256 fF boot capacitor |
| cdac_array | both sides of the CDAC, every unit its own cap_cmim, drawn with instance arrays |
| cdac_switch | bottom-plate driver to VREFP, VCM and VREFN with break-before-make decoding, 22 instances |
| cdac_reset | VCM switches of the two LSB-side nodes |
| comparator | PMOS-input StrongARM latch with a NOR SR latch |
| ready_loop | skewed ready detector, four-stage delay chain, CLKC and BITCLK gates |
| sar_logic | conversion control and test-mode sequencing, 180 sg13g2 cells from Yosys |
