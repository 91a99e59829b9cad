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

## A narrow pair is not timed in 40 ns

The planted fault that cuts the input pair to a tenth of its width gave no
value on five of fifteen model runs in CI: at slow the output common mode
of the timing copy reached VDD/3 only after 230 ns, outside the deck's
40 ns transient, so t_int and the noise bandwidth were undefined and the
model bench stopped (ngspice failed on comparator).

Fix: the timing transient runs 400 ns with its step capped at 0.1 ns. The
typical comparator reads the same: t_int 7.185 ns against 7.189 ns and
213.41 uV at tt (`signoff sim signoff/ortolan.toml comparator_noise
--corner tt`, schematic). The faulted copy then gives model SNDR 55.34 to
57.54 dB over two samples at each of tt, slow and fast, four of six runs
under 57 dB (`signoff sim ... model --corner slow,tt,fast --samples 2` on
the patched copy).
