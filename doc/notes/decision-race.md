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

Fix to take: longer channels (L = 0.6 um, N and P) in the two middle
inverters of the BITCLK chain, which leaves CLKC timing alone. A whole-circuit
run of that change at tt (schematic, stopped at 3.9 us, so the start-up
conversion and the +0.93 V conversion only) gave DECP 0.50 ns ahead of
BITCLK, stored the first decision of the +0.93 V conversion correctly, and
the VREFP-to-VREFN current after the start-up conversion was gone. It is not
in the schematic yet, because the whole sign-off run could not be repeated
after it; the comparator and loop bench should also be rerun with a 0.9 V
input.
