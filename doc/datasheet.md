# ortolan-sar datasheet

## 1. Description

ortolan-sar is a 10-bit, 100 kS/s fully differential successive-approximation ADC hard macro
for IHP SG13G2 at 1.2 V. The input is sampled on the top plates of a split-capacitor CDAC by two
bootstrapped switches. A StrongARM comparator with return-to-zero decision gates decides on the
top-plate difference, and an asynchronous loop clocks twelve bit cycles after each falling CLK
edge. Eleven capacitors with sub-binary weights give twelve decisions, so a decision that a later
cycle can still correct does not need full settling. The plates of one capacitor, C4, follow the
inputs while tracking, so the array reaches beyond the 2.0 Vpp full scale.

The macro outputs the twelve raw decisions. Codes are reconstructed outside the macro, with
nominal weights or with weights that a production tester measures in the test mode and stores.
The measured weights correct an array that is not matched to 10 bits.

```
 VINP ──[sar_bootstrap]── TOPP ──┬──────────────┐
                                 │   cdac_array │   ┌────────────┐ DECP,DECN ┌────────────┐ BITCLK
 VINN ──[sar_bootstrap]── TOPN ──┤  (C1..C11,   ├──>│ comparator ├──────────>│ ready_loop ├───────┐
                                 │   Ca, dummy) │   └─────▲──────┘           └─────▲──────┘       │
                  22 bottom plates ▲  LSBP/LSBN ▲         │ CLKC       DECP        │ CONV_EN      │
  cdac_switch, cdac_input_switch ──┘ cdac_reset ┘         └────────────────────────┴──── sar_logic ┘
            (VREFP / VCM / VREFN, C4 also VIN)              CLK RST_N TEST_EN TEST_CAP ──> DOUT DONE TEST_SIGN
```

Every block is dynamic and draws no static current. The macro contains no feedback amplifier and
no self-biased block, so it has no loop to stabilise and no bias point that needs a start-up
circuit. Its only start-up condition is the one of section 3.

## 2. Pins

The macro's pins are listed below. Digital pins are 1.2 V CMOS.

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | analog in | differential input, 0 to 1.0 V each about VCM, 2.0 Vpp differential full scale, characterised with 500 ohm in series with each input |
| VREFP, VREFN, VCM | analog in | references, 1.0 V, 0 V and 0.5 V |
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | sample clock: high tracks, the falling edge samples |
| RST_N | in | asynchronous reset, active low |
| TEST_EN | in | weight-measurement mode, taken at the rising CLK edge that starts a pair |
| TEST_CAP[3:0] | in | capacitor measured in the test mode (table below), taken with TEST_EN |
| DOUT[11:0] | out | decisions of the last conversion, DOUT[11] first, valid from DONE rising until CLK rises |
| DONE | out | rises after the twelfth decision is stored, falls after CLK rises |
| TEST_SIGN | out | half of the pair that DOUT belongs to, 0 for the positive half and 1 for the negative half |

The TEST_CAP codes are given below. Code 12 is the one for C1's weight. Code 1 also measures C1,
but a pair whose halves take opposite first decisions then returns the nominal 192 LSB whatever
C1 weighs, so the tester uses code 12.

| TEST_CAP | Capacitor measured | Capacitors used in the conversion |
|---|---|---|
| 1 | C1 | C1 to C11 |
| 2 to 11 | C2 to C11 | C1 to C11 |
| 12 | C1 | C2 to C11 (C1 stays at VCM) |
| 0, 13 to 15 | none | C1 to C11 (a normal conversion) |

## 3. Timing

The timing requirements and characteristics are listed below. Conversion times are from the
project's conversion run (signoff sim of 2026-12-25 on 9ce288e, schematic blocks with the
extracted array).

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| CLK high time (tracking) | 200 | | | ns |
| CLK low time | 800 | | | ns |
| Sample rate | | 100 | 100 | kS/s |
| Falling CLK to DONE (tt, slow, fast) | | 153, 346, 92 | 700 | ns |
| TEST_EN, TEST_CAP set-up to rising CLK | 100 | | | ns |
| TEST_EN, TEST_CAP hold after rising CLK | 0 | | | ns |
| CLK low after VDD is up, before the first sample | 300 | | | ns |
| DOUT, TEST_SIGN valid | from DONE rising | | to CLK rising | |

The macro also runs in a low-power range at 10 to 100 kS/s. The sequence is the same, with the
limits below. DOUT and TEST_SIGN stay valid from DONE rising until CLK rises, so at a low rate a
host can read them at any time in the long CLK-low time, but not during tracking.

| Parameter | Min | Max | Unit |
|---|---|---|---|
| CLK frequency | 10 | 100 | kHz |
| CLK high time (tracking) | 0.2 | 50 | us |
| CLK low time | 0.8 | | us |

The supply power at a rate f is the energy per conversion times f plus the static power. The table
below gives both from the whole-circuit conversion run at each corner (signoff sim of 2026-12-25 on
9ce288e, schematic blocks with the extracted array), and the figure plots them against the rate.

| Corner | Energy per conversion | Static power | Power at 10 kS/s | Power at 100 kS/s |
|---|---|---|---|---|
| tt | 22.5 pJ | 0.048 uW | 0.274 uW | 2.314 uW |
| slow | 17.5 pJ | 0.005 uW | 0.181 uW | 1.760 uW |
| fast | 29.6 pJ | 1.400 uW | 1.696 uW | 4.358 uW |

The project row power_10k holds the power at 10 kS/s to 1.5 uW at tt. At fast the static power is
the kit's leakage at 70 C and sets the floor of the range.

![Power against rate](images/power_rate.png)

Through a 50 us tracking time the boot capacitor of the sampling switch leaks. The tracking bench
at 10 kS/s (CLK high for 50 us, 4.29 kHz full-scale sine, schematic switch) gives a sampled error
of 0.032, 0.083 and 0.260 LSB at tt, slow and fast after a fit of gain, offset and delay, with the
boot voltage down to 0.841 V at fast (signoff sim of 2026-12-25). The fit takes up a delay of 47 ns
at fast, and with the delay held at 0 to 5 ns the fast error was 0.73 to 0.80 LSB in a hand run of
2026-12-24, before C4's plates followed the inputs, so tracking through 50 us is not yet
shown at fast (row tracking_long_delay, doc/notes/sampling-switch-layout.md).

DOUT and TEST_SIGN are valid from the rising edge of DONE until CLK rises. DOUT reads zero 0.3
to 0.6 ns after CLK rises, so a host latches DOUT on the rising edge of DONE or at any time
before CLK rises. TEST_SIGN changes only when a new conversion's last decision is stored, just
before DONE rises, and never while DONE is high. The logic bench checks DOUT and TEST_SIGN
against the model 1 ns after DONE rises and just before CLK rises, and fails on any change of
either between the two.

```
           track          sample                                             track
CLK      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________________________/‾‾‾‾‾‾‾
RSTL     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________________________________/‾‾‾‾‾‾
CONV_EN  _____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________
BITCLK   ________________________/\___/\___/\__ .. __/\___/\________________________
DONE     _______________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
DOUT     xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx<        valid          >xxxxx
TEST_EN  ==X===========================================================================
         taken at the rising CLK edge that starts a pair
```

RSTL, CONV_EN and BITCLK are internal nodes, drawn to show the order of events.

## 4. Operation

### 4.1 Conversion

While CLK is high, the top plates follow the inputs, C4's bottom plates follow them too (each
side its own input), every other bottom plate is at VCM and the LSB-side nodes are held at VCM.
The falling CLK edge opens the bootstrapped switches. Eight kit delay cells later (2.4 to 3.9 ns
over the corners), once both switches are off, the LSB-node reset opens and C4's plates move from
the inputs to VCM, and two more later CONV_EN rises. The loop then raises CLKC and
the comparator decides. Its decision gates raise DECP or DECN, never both, and both return to
zero while CLKC is low. Ready is the NAND of the inverted DECP and DECN, and BITCLK follows it
through a long-channel inverter and a driver. BITCLK advances a thermometer of finished cycles,
and the rising flag of cycle k closes the latch that stores that cycle's decision and moves
capacitor k of each side from VCM to a reference (P side to VREFN and N side to VREFP when the
P input was higher). BITCLK also sets a start register, the logic's flip-flop cell on the same
net, which sends a stop edge down a chain of seven inverters, each loaded by a kit MIM
capacitor. When the stop reaches the end of the chain, CLKC falls and the register is cleared,
and CLKC rises again once the go edge has crossed the chain. The comparator therefore holds its
decision until the latch has closed, a BITCLK pulse of any width gives the whole settling
window, and the window follows the MOSFET corner as the bottom-plate drivers do: 5.8, 10.5 and
3.9 ns at tt, slow and fast (schematic, comparator_loop). After the twelfth decision DONE rises
and the loop stops. A rising CLK drops
CONV_EN and clears the cycle flags at once, so a conversion that has not finished costs one code
and never hangs the macro.

After reset no conversion starts before a falling CLK edge, so the plates are never converted
unsampled. CLK must be low for at least 300 ns after VDD is up, so that the boot capacitors are
charged before the first sample. They charge only while CLK is low.

The nominal weights are given below in codes, a code being C11's step. The value of a conversion
is the sum of (2 b_k - 1) w_k over the eleven capacitors plus half of (2 b_12 - 1).

| Decision | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Capacitor (Cu) | 12 | 7 | 4 | 3 | 2 | 2 | 1 | 8 | 4 | 2 | 1 | none |
| Weight (codes) | 192 | 112 | 64 | 48 | 32 | 32 | 16 | 8 | 4 | 2 | 1 | 0.5 |

C8 to C11 sit on the LSB-side node behind the bridge capacitor Ca = 16/15 Cu, with a 1 Cu dummy
at VCM. Cu is a 3.6 um square cap_cmim of 20 fF, so C_T is about 640 fF a side.

Each step of the array is divided by all of C_T with its load, about 685 fF a side at tt, but C4
holds no input charge when the sample is taken, so the top plates carry the input scaled by
C_T less C4 over C_T. A code is therefore about 1.05 LSB of the 2.0 Vpp full scale, and the
array reaches beyond it. The conversion bench fits 0.953, 0.949 and 0.956 codes a LSB at tt, slow
and fast, and its line reaches an end code at 1.048, 1.053 and 1.044 V (project row reach, at
least 1.0 V). A full-scale input spans about 975 codes, and an input at a pin's limit converts
on the line (section 6.1). With nominal weights the output code is floor(D + 512) (section 5),
about 24 to 1000 over full scale.

### 4.2 Weight measurement

With TEST_EN high, the capacitor chosen by TEST_CAP is measured in pairs of samples. While the
input is tracked, that capacitor's bottom plates are held at the references (P side at VREFN
and N side at VREFP for the positive half, swapped for the negative half). They return to VCM
with CONV_EN, after the sampling switches and the LSB-node reset have opened, and the first
comparison comes one settling window later. The conversion therefore sees the input plus or
minus the capacitor's weight, and half the difference of a pair's reconstructed values is the
weight. No bottom plate is ever left floating, so every plate stays between VREFN and VREFP at
any input. Under C4's own code C4 stays on its reference while the input is tracked, so its
pairs carry the input unscaled, alike in both halves.

The halves run + - - + over two pairs, so the slope of a slow input cancels between pairs.
TEST_EN and TEST_CAP are taken only at the rising CLK edge that starts a pair, and a change
restarts the sequence at the positive half.

On transistors, C1 pairs at held inputs of +0.93 V and -0.93 V read 0.113 and 0.250 LSB away
from the bench's charge balance at the fast corner and 0.225 and 0.250 LSB at ff, 1.08 V, 70 C,
against an aim of 0.1 LSB, each by one or two halves of a pair; C8 at mid-scale agrees bit for
bit at fast (make large-input of 2026-12-25 on c2f1422, schematic blocks with the extracted
array, doc/notes/large-input-weights.md). That case is open. The model's weight measurement of
section 5 does not include it.

## 5. Calibration procedure

The tester measures every weight once and stores the eleven values. For each code c of 2 to 12:

1. Set TEST_EN high and TEST_CAP to c at least 100 ns before a rising CLK edge.
2. Apply a slow sine of about -0.5 dBFS that spans a whole number of periods over the record.
3. Take 512 conversions (256 pairs) at 100 kS/s, storing DOUT and TEST_SIGN at each rising DONE.
   Conversion 2j and 2j + 1 of the record form pair j.

The first code of the record after TEST_EN or TEST_CAP changes is a positive half. A pair whose
either half has all twelve decisions equal has left the reach and is dropped. In the model's
run at -0.5 dBFS this drops about 530 of the 3,072 pairs, most of them under code 12, where the
other capacitors reach only 319.5 codes.

The weights w_1 to w_11 are solved together from the stored pairs. Each pass starts from the
last pass's weights (the nominal ones at first) and sets each w_k to the mean over the pairs
that measure C_k of

    sum over j of (b+_j - b-_j) w_j + (b+_12 - b-_12) / 2

where b+ and b- are the decisions of the positive and negative half and the term of C1 is left
out for code 12. The weights are then scaled so that they sum to 511. Passes repeat until no
weight moves by more than 1e-9 LSB. A pair whose measured capacitor
decides alike in both halves returns that capacitor's weight as it stands, so a single pass
recovers only part of an error. scripts/weights.py holds the procedure.

A conversion's value in LSB is

    D = sum over k of (2 b_k - 1) w_k + (2 b_12 - 1) / 2

with b_1 the first decision (DOUT[11]) and the stored weights, scaled to sum to 511, or the
nominal weights of section 4.1 before calibration. With nominal weights the output code is
floor(D + 512), limited to 0 to 1023.

With measured weights the values move in steps of about 1 LSB that no longer fall on the middle
of a code, so the whole part of D would leave a missing code beside a doubled one wherever a run
of values lies close to a whole value. The reconstruction therefore sets the 1,023 code
boundaries t_1 to t_1023 once from the stored weights, and the output code is the number of
boundaries at or below D. To set them, convert an ideal, noiseless ramp of 1/64 LSB steps from
-516 to +516 LSB on the stored weights, each decision taking the residue's sign. Each value of
that ramp has an input below which the ramp's value is at most it. Each boundary t_n lies halfway
between two neighbouring values of the ramp whose input lies within 2 LSB of n - 512. Among
these, the boundaries are chosen in two passes over n: the first finds the least worst cost, a
code's cost being the larger of |width - 1| / 0.7 and |input - (n - 512)| / 1.0; the second keeps
every code within the larger of that cost and 0.8 and takes the least sum of (width - 1)^2 +
(input - (n - 512))^2. Boundaries beyond the reach of the ramp stay at n - 512. With nominal
weights every t_n is n - 512, the whole-part rule. `boundaries` in scripts/linearity.py holds the
procedure and takes about 0.1 s on a workstation; the table is computed once after the weights
are read and stored beside them.

## 6. Characteristics

### 6.1 Transistor level

The figures below are from the transistor schematics of every block with the CDAC array drawn and
extracted; the held-error row also has the sampling switch drawn and extracted. The conversion and
weight rows and the rows of the two sampling benches that take RSTL from the logic
(tracking_phases, sampling_dc) are from `signoff sim` runs of 2026-12-25 on commit 9ce288e. The
rows of the other benches that hold C4's driver (full scale, settling, droop, tracking, input
path) are from `signoff sim` runs of 2026-12-25 on commit a463808, before RSTL moved eight delay
cells after CLK; the full-scale bench was not run again on 9ce288e. The other
rows are from `.ci/run` of 2026-12-24 on a clean clone of commit 9898203, whose circuits they
share: the comparator, the loop, the bottom-plate driver and the array alone (`signoff run
signoff/cdac_array.toml`). Rows still open are listed in signoff/pending with their reasons.
Inputs are driven through 500 ohm a side and the references through 20 ohm. With a near-ideal
input source (1 ohm a side) the sampled error at the fast corner rises to 0.45 LSB over 24 phases
of the sine with CLK high 200 ns, close to the 0.5 LSB limit, and the held error of the drawn
switch over DC inputs to 0.44 LSB (the tracking_phases and sampling_dc decks by hand, 2026-12-25
on 9ce288e).

| Row | Limit | Corner | Figure | Bench |
|---|---|---|---|---|
| Code error after best fit, eight held inputs | 2 LSB (tt), 4 LSB | tt, slow, fast | 0.433, 0.485, 0.473 LSB | conversion |
| Reach, input at which the fitted line meets an end code | at least 1.0 V (project) | tt, slow, fast | 1.048, 1.053, 1.044 V | conversion |
| Code error at the pins' limits, +1.0 V and -1.0 V, against the line through the other codes | 2 LSB (tt), 4 LSB (project) | tt, fast | 0.657, 1.085 LSB | full_scale (make full-scale) |
| Code error after an input at a pin's limit | 2 LSB (tt), 4 LSB (project) | tt, fast | 0.154, 0.392 LSB | full_scale (make full-scale) |
| Conversion time, falling CLK to DONE | 700 ns (plan) | tt, slow, fast | 153, 346, 92 ns | conversion |
| Power at 100 kS/s | 15 uW | tt | 2.314 uW (VDD 2.238, VREFP 0.070, VCM 0.007) | conversion |
| Power at 100 kS/s | none | slow, fast | 1.760 uW, 4.358 uW | conversion |
| C1 weight, transistors against the model | 0.5 LSB | tt, slow, fast | 183.518, 184.135, 182.772 LSB on both | weight |
| LSB-side shortfall of the extracted array | 0.4 LSB | tt, slow, fast | 0.000, 0.000, 0.000 LSB | cdac_weights |
| Code error of an ideal conversion on the extracted weights, +-0.93 V sweep, nominal reconstruction after best fit | 1.5 LSB (project) | tt, slow, fast | 0.541, 0.538, 0.552 LSB | cdac_weights |
| MSB settling within the loop delay, full-scale input | 0.5 LSB | slow | 0.0257 LSB | settling |
| Top-plate droop from the sampling edge through a conversion, inputs at the pins' limits | 0.5 LSB | fast | 0.221 LSB | droop |
| Sampled error, 50 kHz full-scale sine, 500 ohm source, ten samples at eight phases | 0.5 LSB | tt, slow, fast | 0.042, 0.061, 0.094 LSB; other phases of the sine give larger errors | tracking |
| Sampled error, 50 kHz full-scale sine at 24 phases, CLK high 9.45 us, 500 ohm source, RSTL from the logic | 0.5 LSB (project) | tt, slow, fast | 0.101, 0.074, 0.161 LSB | tracking_phases |
| Held error, 25 DC inputs over +-0.99 V, 500 ohm source, RSTL from the logic, drawn and extracted switch | 0.5 LSB (project) | tt, slow, fast | 0.122, 0.108, 0.130 LSB | sampling_dc (signoff/sar_bootstrap.toml) |
| RSTL's fall after the later sampling switch is off, schematic and drawn switch | none | tt, slow, fast | 1.91, 2.86, 1.23 ns; 1.25, 2.10, 0.72 ns | tracking_phases, sampling_dc |
| Fitted aperture delay | 3 ns | tt, slow, fast | 0.82, 2.16, 0.93 ns | tracking |
| Largest bootstrap terminal-pair voltage | 1.1 VDD | tt, slow, fast | 1.073, 1.060, 1.056 VDD | tracking |
| C4's plate within 0.1 mV of the input after tracking starts | 20 ns (project) | tt, slow, fast | 1.44, 1.65, 1.21 ns | input_switch |
| Supply current of C4's driver while tracking | 50 nA (project) | tt, slow, fast | 0.18, 0.36, 5.8 nA | input_switch |
| Comparator noise, estimate from .noise | 300 uV | tt, slow, fast | 213, 162, 277 uV | comparator_noise |
| DECP settled before its latch's gate made_q[k] | at least 0.3 ns | tt, slow, fast | 0.69, 1.02, 0.52 ns | comparator_loop |
| DECP still valid after made_q[k] rises | at least 0.3 ns | tt, slow, fast | 1.14, 1.94, 0.74 ns | comparator_loop |
| CLKC edges other than one rise and one fall a cycle, 0.5 ns BITCLK pulses | 0 | tt, slow, fast | 0, 0, 0 | ready_loop |
| VREFP current, UP and DN both high | 10 nA | tt, slow, fast | 0.00013, 0.000015, 0.0035 nA | switch |

The sampled error is referred to the input through the fitted gain of the held plates, 0.910 at
every corner, which C4's move to VCM sets. C4's plate follows the input
with a lag of 0.06, 0.56 and 0.02 mV on the steepest part of the sine, of which the sample takes
about a tenth.

The comparator and the loop draw about 440 fJ and 619 fJ a cycle at tt (comparator_loop bench),
about 1.3 uW together at 100 kS/s. The C1 weight is 183.5 LSB of the top plates at tt against
the nominal 192, on the macro's weights: the array's wiring adds to C_T (its top-plate parasitic alone
is 2.4% of C_T at tt), and the sampling switches, the comparator and the top-level wiring add
10.9 fF to each top plate (weight bench, load_topp_ff). The weight row reconstructs with nominal weights, as a tester would
before calibration. The model's four pairs are taken by the real-number model around the same
logic, noiseless as the transistor transient is, on the run's own capacitances and the
comparator's offset at the corner. At every corner the model's C1 weight equals the
transistors' (0.000 LSB apart); the halves were not compared one by one.

On four mismatch samples at tt (benches/mismatch.toml, schematic blocks with the extracted array,
runs of 2026-12-23 on the circuit before C4's plates followed the inputs, not run again) the C1 weight on transistors was 191.625, 191.750, 191.750 and 191.500 LSB against 190.750, 191.375,
191.500 and 190.875 LSB from the model procedure: 0.875, 0.375, 0.250 and 0.625 LSB apart, two of them
over the row's 0.5 LSB. On each sample's own weights they agree within 0.181 LSB. With an input
offset of 0.3 to 2.3 LSB for each sample added, which the procedure leaves out, the procedure gives
every half bit for bit as the transistors do (doc/notes/weight-mismatch.md). The real-number
model now takes a comparator offset, but from a run of the comparator alone, which the kit
draws apart from the whole circuit's comparator, so the row on samples stays open.

The array measures 147.5 um by 60.6 um (8,939 um2). Its top-plate parasitic is 2.45 to 2.97% of
C_T and its LSB-node parasitic 1.55 to 1.88% of 16 Cu over the three corners. Its weights lie
within 0.02 LSB of nominal at their least-squares scale, and an ideal conversion on them,
reconstructed with nominal weights, errs by 0.54 to 0.55 LSB over a +-0.93 V sweep
(cdac_weights, doc/notes/array-weights.md).

### 6.2 Model

The real-number model (model/ortolan_analog.sv) runs rtl/sar_logic.sv in Icarus and takes, at
each corner and mismatch sample, the capacitances of the extracted array from an AC run, the load
of the sampling switches, the comparator and the top-level wiring on the array's nodes from an AC
run of those blocks, and the comparator's offset and .noise estimate from a run of the comparator
alone. C4's plates follow the inputs while tracking, as in the circuit, so the model's reach is
the circuit's: 1.049, 1.053 and 1.044 V at tt, slow and fast. The figures below are from `signoff
sim signoff/ortolan.toml` runs of the model, model_noise, model_noise_800 and model_wide benches on
2026-12-25, on the tree of commit a463808, with the code boundaries of section 5. Each range covers
the five fixed-seed samples of the corner. The rows of the noise budget and of the wider mismatch
hold at tt, the latter on the seeds of tt's samples.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Corrected DNL | 0.7 LSB | 0.20 to 0.58 LSB | 0.20 to 0.42 LSB | 0.29 to 0.50 LSB |
| Corrected INL | 1.0 LSB | 0.27 to 0.55 LSB | 0.29 to 0.50 LSB | 0.31 to 0.55 LSB |
| SNDR after weight measurement, 49.8 kHz | 57 dB | 58.87 to 59.98 dB | 59.14 to 60.05 dB | 58.66 to 59.50 dB |
| SNDR with nominal weights | none | 58.87 to 59.98 dB | 59.14 to 60.05 dB | 58.66 to 59.50 dB |
| DNL, INL with nominal weights | none | 0.22 to 0.58, 0.27 to 0.55 LSB | 0.20 to 0.42, 0.29 to 0.50 LSB | 0.29 to 0.50, 0.31 to 0.55 LSB |
| Weight estimate against the array's AC weights | 0.25 LSB (project) | 0.020 to 0.036 LSB | 0.014 to 0.064 LSB | 0.033 to 0.065 LSB |
| Comparator offset at the samples | none | -1.75 to 4.40 mV | -1.85 to 4.13 mV | -1.94 to 7.29 mV |
| SNDR with 750 uV comparator noise, array without mismatch | below 57 dB (project) | 56.42 dB | 56.43 dB | 56.41 dB |
| SNDR with 800 uV comparator noise, array without mismatch | below 57 dB (project) | 56.17 dB | 56.13 dB | 56.06 dB |
| Mismatch four times the kit's: corrected DNL, INL | 0.7, 1.0 LSB (project) | 0.52 to 0.97, 0.75 to 1.27 LSB (not met in 1 of 5) | 0.48 to 0.65, 0.70 to 0.90 LSB | 0.49 to 0.85, 0.73 to 1.29 LSB |
| Mismatch four times the kit's: SNDR corrected, nominal | 57 dB (project), none | 54.82 to 57.95 (not met in 2 of 5), 51.89 to 56.65 dB | 56.28 to 58.13, 51.92 to 56.76 dB | 54.59 to 57.86, 51.89 to 56.63 dB |

The kit's MIM mismatch is about 0.28% a unit, so on this array the correction mainly moves the
code boundaries: with the whole part of the corrected value as the code, a measured weight can
move a run of values across a whole value and miss a code (doc/notes/model-linearity.md,
sections 6 and 7). With the boundaries of section 5 every run meets the row. A full-scale sine
spans 0.954 codes a LSB at tt, which costs about 0.8 dB of SNDR against the earlier circuit, whose
shorter reach gave 1.046. With four times the kit's mismatch the correction lifts the SNDR by up to
5.4 dB at tt. In sample 5 each C1 transition leaves two values that an ideal ramp reaches over less than
0.2 LSB, the boundaries make each a code, and DNL, INL and SNDR miss there
(doc/notes/model-linearity.md, section 8). The budget's arithmetic puts the comparator's edge at
750 uV, and 750 uV now brings the SNDR below 57 dB.

The plots below are from the tt run of mismatch sample 1 of those runs (scripts/plots.py).

![DNL and INL](images/model_linearity.png)

![Spectrum](images/model_spectrum.png)

### 6.3 Logic

The conversion control passes its self-checking bench around the model (`make logic-bench`,
613 conversions in conversion mode, in test mode with every code, with TEST_EN and TEST_CAP
changing mid-pair, RST_N during a conversion and CLK rising before a conversion ends) with no
failure, and its reset test in Icarus leaves no output unknown on the RTL or the Yosys netlist.
The kit's stock OpenROAD flow (`make flow`, 221 cells) routes it with no violation. Timed at the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, setup
slack is 0.092 and 0.176 ns and hold slack 0.460 and 0.183 ns. The tightest setup path is DECP
into a decision latch, with DECP settled 0.3 ns before BITCLK and held 0.3 ns after the latch's
flag rises, as the decision-margin rows bound it. These are `signoff sim` runs of 2026-12-25.

## 7. Layout

The CDAC array is drawn in layout/cdac_array.tcl.

![CDAC array](images/cdac_array.png)

## 8. Blocks

| Cell | Contents |
|---|---|
| sar_bootstrap | bootstrapped NMOS switch, an input-side device and a stacked plate-side pair with the middle node held at VCM in hold; sequenced turn-on and turn-off; 16 um square boot capacitor; 21 MOSFETs |
| cdac_array | both sides of the CDAC, every unit its own cap_cmim, drawn in layout/cdac_array.tcl (147.5 um by 60.6 um, common-centroid by capacitor, ring of 48 dummies) and simulated from its extraction |
| cdac_switch | bottom-plate driver to VREFP, VCM and VREFN with interlocked gates, VCM with UP and DN both high, 14 MOSFETs, 20 instances |
| cdac_input_switch | the same driver for C4, with a transmission gate to its side's input while RSTL is high and neither UP nor DN, the VCM switch held off meanwhile, 28 MOSFETs, 2 instances |
| cdac_reset | VCM switches of the two LSB-side nodes |
| comparator | PMOS-input StrongARM latch with return-to-zero decision gates, 32 MOSFETs |
| ready_loop | NAND ready detector on the inverted decisions, BITCLK driver, start register and seven-inverter delay chain on kit MIM capacitors, CLKC gate, 70 MOSFETs |
| sar_logic | conversion control and test-mode sequencing, 142 sg13g2 cells from Yosys (1,476 MOSFETs) |
