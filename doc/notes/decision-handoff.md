# Decision hand-off from the comparator to the logic

## Design

The StrongARM latch holds its decision while CLKC is high and pulls XP and XN
to VSS while CLKC is low. Two gates on each side decode it. DECP is high only
when XP is above the threshold of its NAND input and XN is below the low
threshold of a skewed inverter, and DECN mirrors it. XP and XN rise together
before they part, so neither output fires in that common-mode rise, and the
NAND threshold sits above the inverter threshold, so the two are never high
together. Both return to zero in reset, which leaves no stale decision for the
ready detector to take as a new one.

Ready is the NOR of DECP and DECN, taken on the register pins' own nets. Two
inverters with L = 0.7 um and the BITCLK driver follow it, so BITCLK rises
only after DECP has settled at the pins. BITCLK empties CDELAY (100 fF
cap_cmim) through a 0.15 by 0.25 um NMOS, and CLKC falls once CDELAY passes
the threshold of the CLKC NAND. That slow discharge keeps DECP at the
registers after the decision register has been clocked. Once the comparator
has reset and BITCLK has fallen, CDELAY charges through RDELAY (rhigh,
101 kohm at tt) and CLKC rises again. The resistor and capacitor set the CDAC
settling window.

| Block | MOSFETs | Other devices |
|---|---|---|
| comparator | 32 | none |
| ready_loop | 18 | RDELAY (rhigh), CDELAY (cap_cmim) |

## Figures

From benches/comparator_loop.sp on the schematic, with 41 fF on DECP, 71 fF on
BITCLK and sg13g2_dfrbpq_1 registers clocking the decision as the logic does.
Lag is BITCLK's 50 % rise after DECP or DECN reached 90 %, hold is DECP still
above 90 % after the decision register's clock, and the times are the worst
over first decisions at +-0.93 V and 0.1 LSB and the sign changes at 0.1 LSB.
Decision and cycle are the longest, at 0.1 LSB, and window (BITCLK to the next
CLKC) is the shortest. Twelve of the longest cycle come to 500 ns at slow. The
settling bench at slow gives 0.0085 LSB with this loop (schematic).

| Corner | Lag | Hold | Wrong decisions | Decision | Cycle | Window |
|---|---|---|---|---|---|---|
| tt   | 0.68 ns | 0.82 ns | 0 | 7.8 ns  | 19.3 ns | 9.6 ns  |
| slow | 0.89 ns | 1.70 ns | 0 | 22.4 ns | 41.7 ns | 16.5 ns |
| fast | 0.58 ns | 0.57 ns | 0 | 3.9 ns  | 11.3 ns | 6.0 ns  |

## Failures met on the way

- With 0.13 um inverters between ready and BITCLK, BITCLK came only 0.13 ns
  after DECP settled at fast (0.20 ns at tt). Lengthening the two middle
  inverters to 0.7 um gave the margin.
- A first delay capacitor of 200 fF drew 395 fJ a cycle in the loop at tt.
  It was halved and the resistor doubled, which kept the window, and the
  discharge NMOS was made 0.15 by 0.25 um to keep the hold. The loop now
  draws 327 fJ a cycle at tt.
- In the bench, ngspice reads '>' in a let line as output redirection, so
  'let got = stored > half' wrote a file named half and counted every
  decision as wrong. Every comparison in the deck now uses gt and lt.
