# Comparator: input-referred noise

The plain StrongARM latch gave an estimated 735 uV rms, because its
integration phase lasted only 0.27 ns. Capacitors placed on XP/XN slowed
regeneration so much that no decision came within 300 ns at slow, and ready
fired falsely again.

Fix: the integration capacitors (PMOS gates, 6 um by 2 um) moved to the
input pair's drains, and the tail was narrowed. The .noise estimate of
benches/comparator_noise.sp (schematic) is then 221, 162 and 277 uV rms at
tt, slow and fast. At slow the integration time exceeds 10 ns, so the deck's
transient was lengthened to 40 ns.
