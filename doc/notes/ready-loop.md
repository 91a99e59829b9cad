# Ready loop

## 1. Design

The ready loop (xschem/ready_loop.sch) clocks the bit cycles from the
comparator's decisions. Each decision is inverted from the buffered DECP and
DECN nets that the logic reads, and a NAND of the two active-low decisions
gives ready, so ready never comes before the decision that the logic stores.
BITCLK follows ready through a long-channel inverter (L = 1 um) and a driver
for the thirteen clock pins on its net.

BITCLK clocks a start register, a kit sg13g2_dfrbp_1 with D tied high. It is
the flip-flop of the logic's cycle flags (sg13g2_dfrbpq_1) with a Q_N output,
on the same net, so it tracks the path from BITCLK to made_q[k]. Being
edge-triggered, it is set by a BITCLK pulse however short. Its Q_N stops a
chain of seven inverters, each loaded by a cap_cmim. Each stage passes the
go edge through a weak device of minimum width and the stop edge through a
strong one (1 um NMOS or 2 um PMOS), so the stop takes about a fifth of the
delay. When the stop reaches the end of the chain (SETTLED), CLKC falls and
the start register is cleared. The go edge then runs through the chain, and
CLKC rises once it arrives. The comparator resets while CLKC is low, so DECP
is held from BITCLK until the stop has crossed the chain, which is after the
decision latch has closed.

The settling window is thus the stop and the go delay of the chain together,
and every part of it is MOSFET drive into kit capacitance, as the bottom-plate
drivers are. CONV_EN gates both the go edge and CLKC. The first comparison of a
conversion therefore waits for the go delay after CONV_EN rises, which covers
the return of the measured capacitor in test mode, and a falling CONV_EN drops
CLKC at once.

The loop's contents are listed below.

| Part | MOSFETs | Capacitors |
|---|---|---|
| decision inverters and ready NAND | 8 | |
| BITCLK inverter and driver | 4 | |
| start register (sg13g2_dfrbp_1) and go NAND | 34 + 4 | |
| delay chain | 14 | 4 of 4 by 4 um (25 fF), 3 of 5 by 5 um (38 fF) |
| CLKC NAND and inverter | 6 | |
| total | 70 | 7 cap_cmim |

The previous loop held 18 MOSFETs, an rhigh resistor and one cap_cmim, so the
whole circuit grows from 1,878 to 1,930 MOSFETs.

## 2. Timing figures

The comparator and loop testbench (benches/comparator_loop.sp) stores each
decision as the logic does. Twelve sg13g2_dfrbpq_1 cycle flags on BITCLK each
gate a sg13g2_dllrq_1 latch on DECP, and each flag also drives a NAND2 and a
NAND2B for the switch decode, with 2 fF of wire. CONV_EN falls when the twelfth
flag rises. Set-up is the time from DECP (or DECN with DECP below 10 %) at 90 %
to the latch gate made_q[k] at 50 %. Hold is the time from made_q[k] at 50 % to
DECP leaving 90 %, timed on high decisions. Both are the worst over first
decisions at +-0.93 V and the signs + - - + + - at 0.1 LSB. The window is
BITCLK to the next CLKC, and the first wait is CONV_EN to the first CLKC.

The figures before the change are from the same testbench on the previous
loop, run on a copy of commit 530b7af. All figures are from the schematic,
from `signoff sim signoff/ortolan.toml comparator_loop --corner tt,slow,fast`
and `signoff sim benches/crossings.toml comparator_loop --corner
fast_low,slow_bcs,fast_wcs` of 2026-12-24. Wrong decisions were 0 in every run.

| Corner | Set-up before | Set-up after | Hold before | Hold after | Window before | Window after | First wait after |
|---|---|---|---|---|---|---|---|
| tt       | 0.87 ns | 0.69 ns | 0.83 ns | 1.14 ns | 9.4 ns  | 5.8 ns  | 4.6 ns |
| slow     | 1.21 ns | 1.02 ns | 1.72 ns | 1.94 ns | 16.3 ns | 10.5 ns | 8.5 ns |
| fast     | 0.70 ns | 0.52 ns | 0.58 ns | 0.74 ns | 5.9 ns  | 3.9 ns  | 3.1 ns |
| fast_low | 0.93 ns | 0.71 ns | 0.86 ns | 1.05 ns | 6.9 ns  | 5.2 ns  | 4.1 ns |
| slow_bcs | 1.20 ns | 1.01 ns | 1.78 ns | 1.72 ns | 10.7 ns | 9.1 ns  | 7.2 ns |
| fast_wcs | 0.71 ns | 0.53 ns | 0.52 ns | 0.83 ns | 9.4 ns  | 4.5 ns  | 3.6 ns |

The previous loop started the first comparison 0.07 to 0.18 ns after CONV_EN,
and its window followed the resistor's corner rather than the drivers'. Its
window at fast_wcs was 1.6 times that at fast, and at slow_bcs two thirds of
that at slow. The new window follows the MOSFET corners and moves with the
kit capacitance, as the array's settling does.

The longest cycle (0.1 LSB decisions) is 14.1, 33.5 and 8.2 ns at tt, slow and
fast, against 19.2, 41.5 and 11.2 ns before. Twelve such cycles and the first
wait would take 411 ns at slow, inside the 700 ns of a conversion. The loop draws
619, 514 and 759 fJ a cycle at tt, slow and fast against 298, 228 and 436 fJ
before, which is 0.74 uW at tt and 100 kS/s against the plan's 0.5 uW share.
In a development run of the loop alone at tt, about 80 fJ of a cycle went to
the start register and 100 fJ to BITCLK's clock pins.

## 3. Single-block run

benches/ready_loop.sp drives the loop alone with DECP and DECN pulses in
turn, 40 ns apart and not held by CLKC as the comparator would hold them. Each
gives a BITCLK pulse of 0.52 to 0.60 ns. The twelve cycle flags load BITCLK and
a comparator loads CLKC. The figures below are from `signoff sim
build/loop/scratch.toml ready_loop --corner tt,slow,fast` of 2026-12-24, with
the testbench listed in a scratch configuration.

| Corner | BITCLK pulse | Delay, BITCLK to CLKC | CLKC falls after BITCLK | First wait | CLKC rises and falls a cycle | Slowest chain edge, 10 to 90 % |
|---|---|---|---|---|---|---|
| tt   | 0.60 ns | 5.84 ns | 1.10 ns | 4.64 ns | 1 and 1 | 1.01 ns |
| slow | 0.52 ns | 10.59 ns | 1.95 ns | 8.47 ns | 1 and 1 | 1.58 ns |
| fast | 0.60 ns | 3.89 ns | 0.72 ns | 3.11 ns | 1 and 1 | 0.74 ns |

Every pulse gave the whole delay and one CLKC fall and one rise. In the loop
itself BITCLK stays high until the stop has crossed the chain, at least
0.7 ns. A pulse that never reaches the rail does not clock the start
register: in a development run at slow, a BITCLK pulse 0.36 ns wide at half
supply gave no cycle.

## 4. Settling

The settling testbench on the extracted array gives 0.022 LSB at slow with
the new loop (10.5 ns from BITCLK to the next comparison), against 0.0080 LSB
with the previous loop (17.2 ns), from `signoff sim signoff/ortolan.toml
settling --corner slow` of 2026-12-24. In a development run of the previous
loop's settling deck, the top-plate difference came within 0.5 LSB of its
final value 7 ns after BITCLK and within 0.067 LSB after 9 ns at slow, and
within 0.18 LSB after 2 ns at tt.

At the crossings the new loop gives 0.025, 0.033 and 0.017 LSB at fast_low,
slow_bcs and fast_wcs (`signoff sim benches/crossings.toml settling --corner
fast_low,slow_bcs,fast_wcs` of 2026-12-24), against 0.034, 0.010 and 0.026 LSB
with the previous loop (design note on the corner crossings).

## 5. Planted fault

tests/cases/fault_bitclk_delay.patch draws the inverter between the ready NAND
and the BITCLK driver at minimum length. On a patched copy built with `make
netlists`, the testbench gives a set-up of 0.41 ns at tt, 0.71 ns at slow
and 0.27 ns at fast, so the decision_lag row fails at fast.

## 6. Whole circuit

The conversion bench was run on the whole circuit with the new loop, on the
schematic blocks and the extracted array, with the step policy of the
sign-off deck of that time (`signoff sim signoff/ortolan.toml conversion
--corner tt` and `--corner slow` of 2026-12-24, on commit 27212b6 with the
loop merged). The eight codes are those of the previous loop.

| Corner | Code error | Conversion time | Power | CPU-s |
|---|---|---|---|---|
| tt   | 0.684 LSB | 149.9 ns | 2.242 uW | 3,385 |
| slow | 0.622 LSB | 344.2 ns | 1.707 uW | 4,784 |

The previous loop gave 0.684 LSB and 1.860 uW at tt (CI of f6a69c8) and
conversion times of 192 and 414 ns at tt and slow (CI of 3698f1d). The power
rises by the loop's 0.38 uW, and the conversion time falls with the shorter
window.
