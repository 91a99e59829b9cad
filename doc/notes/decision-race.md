# Decision capture race at large inputs

The whole-circuit conversion at tt (schematic) read 127.5 LSB for every
positive input, a code error of 122.7 LSB after the best fit. Saved nodes of
the +0.93 V conversion show the first decision resolving correctly (XP rises
at 3519.49 ns), DECP rising at 3520.16 ns and BITCLK rising at 3520.31 ns.
DECP leads BITCLK by only 0.15 ns at the 0.6 V crossing, and the up register
of capacitor 1, which takes the inverted DECP, stored the previous
conversion's decision. C1 then went the wrong way and every later decision
came out high.

The comparator and loop bench had shown DECP 0.42 to 0.51 ns ahead of BITCLK
for 0.2 mV and 100 mV inputs, before the comparator's integration-node reset
was widened and its tail was held in reset. A near full-scale first decision
resolves faster than either of those inputs.

The longer BITCLK inverters were not kept, because they only widen the race.
The fix taken is structural (decision-handoff.md): the comparator's decision
gates return to zero while CLKC is low, ready is taken from DECP or DECN
themselves, and the logic stores each decision once, in a latch that closes as
its cycle's flag rises. The comparator and loop bench with the logic's pin
loads gives BITCLK 0.58 to 0.89 ns after DECP has settled and DECP held 0.57 to
1.70 ns after the register's clock over tt, slow and fast (schematic,
signoff sim of 2026-12-23). UP and DN of a capacitor come from that one stored
decision and its cycle's flag, so they are never both high, and the driver
selects VCM if they are (reference-short.md).
