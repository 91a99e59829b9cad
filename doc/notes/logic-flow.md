# Timing of the conversion control in the stock flow

## Decision latches

DECP reaches each decision latch (sg13g2_dllrq_1) while the latch is open, so
OpenSTA reports the latch's setup slack as zero with time borrowed. The flow
script (flow/sta.tcl) takes the borrow still left at the closing edge of each
of the twelve latches as its setup figure, and the ordinary slack at every
other endpoint. The worst is 0.093 ns at the slow corner, on the latch of
cycle 11. The hold of DECP at the latches is 0.378 ns at the fast corner with
DECP held 0.3 ns after the flag that closes the latch, the case that design
review row 38 raises.

## Repair against both corners

With the slow and fast corners loaded together, the flow's own repair reports
-0.27 to -0.30 ns at the latch inputs, because the generated clocks on the
cycle flags mix the corners' latencies. It upsized six cells chasing that.
Timed one corner a session, as flow/run_flow.sh does, the same paths meet. The
constraints were left as they are.

## Delay cells without supplies

The eleven sg13g2_dlygate4sd3_1 cells of the clock taps and of DONE are kept
from repair by a dont_touch. That also kept the flow from connecting their
supply pins, and the routed database had them floating. flow/pre_cts.tcl
lifts the dont_touch before the clock tree and runs global_connect again, and
flow/post_cts.tcl holds the cells again. All eleven are tied to VDD and VSS
in the routed database (read with OpenROAD from the run below).

## Runs

`make flow` of 2026-12-25: 221 cells, no detailed-route violation, setup
slack 0.092 and 0.176 ns and hold slack 0.460 and 0.183 ns at the slow and
fast Liberty corners with a 5% derate, about 130 CPU-s.
