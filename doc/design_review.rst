.. ============================================================================
.. design_review.rst - findings against the plan and what covers them
.. ============================================================================

=========================
ortolan-sar design review
=========================

1. Result
=========

The plan was reviewed before design work by reading and arithmetic only.
Rows 1 to 24 are the findings of that review. Rows R2-1 to R2-3 come from a
second reading of the plan and the specification. Rows 25 to 32 come from the
review of the first whole circuit, rows 33 to 37 from a reading of the
plan as revised for them, and rows 38 to 44 from the review of the corners
and of the drawn array. The table gives each
failing case, its severity, the fix taken in the design (or the reason for
none) and the test or run that covers it. A run named as pending is listed
in signoff/pending with its reason.

The largest change against the plan is in the test mode. The measured
capacitor is never floated. Its bottom plates stay on the reference while the
input is tracked, and return to VCM just after the sampling edge, so every
plate stays between VREFN and VREFP. The pair difference is still twice the
weight, and the input is not scaled by (C_T - C_i)/C_T. Test code 12 measures
C1 and leaves it at VCM through the conversion, so the other capacitors
digitise its weight.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - Decision capture race between BITCLK and the raw latch outputs
     - serious
     - Superseded by row 25: return-to-zero decision gates, ready from DECP
       or DECN, each decision stored once.
     - See row 25. STA of the routed logic (flow bench, project rows
       flow_*): setup slack 0.092 and 0.176 ns and hold slack 0.460 and
       0.183 ns at the slow and fast Liberty corners, DECP into the decision
       latches with 0.3 ns each side.
   * - 2
     - False ready while both StrongARM outputs dip to their common mode
     - serious
     - Ready is taken from the decision gates, which fire only with one
       output above and the other below its threshold.
     - benches/comparator_loop.sp at every corner, 0.1 LSB inputs: no wrong
       decision, DECP and DECN never high together.
   * - 3
     - Noiseless metastability with an input on a threshold
     - serious
     - Bench inputs carry 0.37 LSB (weight bench 1/8 LSB). A rising CLK
       clears the decision registers and drops CONV_EN. CLK is held low
       through power-up, so the boot capacitors are charged before the first
       sample and the comparator does not start at a 0.68 V common mode.
     - Conversion bench prints each conversion's time and counts any that
       never finished.
   * - 4
     - Floating bottom plate forward-biases a driver junction
     - serious
     - No plate floats. The measured capacitor stays driven.
     - Weight bench at every corner.
   * - 5
     - Parasitic on the LSB-side node gives a wide code at cycle 7
     - serious
     - Ca's top plate on the LSB node, its bottom plate on the top node.
       LSB-node wire load estimated at 2 fF against 16 Cu.
     - cdac_weights on the extracted array (configuration cdac_array, locked
       row shortfall): 0.076, 0.070 and 0.083 LSB at tt, slow and fast, with
       the LSB-node parasitic at 0.83 to 1.01% of 16 Cu. Model DNL on the
       redrawn array (row 43), with code boundaries set from the measured
       weights: 0.23 to 0.48 LSB in all fifteen runs (signoff sim of
       2026-12-24 on 6eae270; doc/notes/model-linearity.md, section 7).
   * - 6
     - Top-plate load shrinks the reach below full scale
     - serious
     - C4's plates follow the inputs while tracking, so the input is sampled
       on C_T less C4.
     - Project row reach, at least 1.0 V at every corner
       (doc/notes/full-scale-reach.md).
   * - 7
     - Droop at fast through an off sampling switch
     - serious
     - Superseded by rows 28 and 34: middle node held at VCM in hold and a
       stacked plate-side device.
     - See rows 28 and 34.
   * - 8
     - CPU time of the whole-circuit run
     - moderate
     - Logic kept small; only needed nodes saved; one whole-circuit deck
       serves the conversion and power rows.
     - Conversion and weight benches print cpu_s (rows 32 and 35).
   * - 9
     - Weight at mid-scale is blind to C1
     - serious
     - Test code 12 keeps C1 at VCM during the conversion, so the pair
       difference measures C1 against the other capacitors.
     - Weight bench (transistors against the same procedure on the CDAC's
       simulated weights); tests/test_weight_bench.py shows the blind
       procedure reads 192 for a C1 of 202 and code 12 reads 202.
       `make c1-copy` (outside CI): on a copy with C1 drawn as 13 Cu the
       transistor weight at tt moves from 192.000 to 208.000 LSB, 16 LSB,
       and the model gives 208.000 LSB for the copy (schematic blocks,
       extracted array, doc/notes/large-input-weights.md, section 7).
   * - 10
     - Floating plate turns a driver's channel on at large inputs
     - serious
     - No plate floats (first fix of the finding). The test-mode input is
       held near mid-scale (datasheet, weight measurement).
     - Weight bench at tt, slow and fast. `make large-input` (outside CI,
       2026-12-25, schematic blocks, extracted array): C1 pairs at +-0.93 V
       read 0.113 and 0.250 LSB from the bench's charge balance at fast and
       0.225 and 0.250 LSB at fast_low, C8 at mid-scale 0.000 LSB; these
       runs were not traced (doc/notes/large-input-weights.md). Pending
       (weight_large_input).
   * - 11
     - Slope bias of a fixed pair order
     - moderate
     - Superseded by row 21.
     - See row 21.
   * - 12
     - Noise budget arithmetic
     - moderate
     - Comparator design maximum 500 uV, limit 650 uV.
     - Comparator noise bench (213, 162 and 277 uV). Model with 800 uV of
       comparator noise (project row noise_budget_800, tt): 56.99 dB on the
       array without mismatch, below 57 dB, and 56.09 to 56.63 dB on the five
       mismatch samples (signoff sim of 2026-12-24). Model with 750 uV
       (project row noise_budget): 57.42 dB without mismatch, 56.55 to
       57.02 dB on the samples; pending (noise_budget), because the model's
       comparator noise adds about 85% of its variance
       (doc/notes/model-linearity.md, section 7.3).
   * - 13
     - C1 test-mode headroom
     - moderate
     - The input is not scaled during a test conversion, so pairs whose
       input plus or minus the weight leaves the reach are excluded and
       counted.
     - Model bench at every corner and sample: about 700 of 3,072 pairs
       dropped and counted, most of them under code 12, with comparator
       offsets of up to 7.3 mV at the fast samples; weights still within
       0.057 LSB of the array's (project row model_weight_error).
   * - 14
     - Floating plate clamped at large inputs
     - serious
     - No plate floats. The test-mode input is held near mid-scale.
     - As row 10.
   * - 15
     - SNDR fallback wrong
     - moderate
     - Comparator acceptance limit 650 uV, design maximum 500 uV.
     - As row 12: the 750 uV model run gives 57.42 dB at tt on the array
       without mismatch (project row noise_budget, pending) and 56.55 to
       57.02 dB on the five samples; the sndr row at every corner is met
       (59.34 to 60.84 dB).
   * - 16
     - Droop budget at fast capacitance
     - moderate
     - Leakage budget 0.45 nA differential at fast.
     - Droop bench prints each side's leakage.
   * - 17
     - CPU time not shown to fit
     - moderate
     - Superseded by row 32.
     - See row 32.
   * - 18
     - Floating-plate charge loss beyond budget
     - serious
     - No plate floats. Every plate stays within 0 to 1.0 V.
     - Weight bench at every corner.
   * - 19
     - Droop bench cannot show leakage
     - moderate
     - The droop deck includes the drivers and moves the residue near VCM
       before the window.
     - Droop bench at fast.
   * - 20
     - Sine estimate recovers part of a weight error
     - moderate
     - The estimator solves all weights together from the stored codes and
       repeats until they stop changing (scripts/weights.py).
     - tests/test_weights.py recovers C1 set 4 LSB heavy within 0.1 LSB;
       the model bench recovers the extracted array's weights within 0.026
       to 0.057 LSB.
   * - 21
     - Slope bias with a free-running sine
     - serious
     - TEST_SIGN runs + - - + over each pair of pairs, and the estimate
       averages D+ - D- whatever the order.
     - Logic implements the order; weight bench pairs either order.
       tests/test_weights.py: a trough-to-crest record with + - - + recovers
       every weight within 0.1 LSB, and the same record with + - only is off
       by 2.5 LSB. The model bench's sine spans one period a code.
   * - 22
     - Test-mode inputs changing just before the sampling edge
     - moderate
     - TEST_EN and TEST_CAP are registered on the rising CLK edge that
       starts a pair, and TEST_SIGN restarts at the positive half after a
       change. The measured capacitor is driven from the delayed clock.
     - The conversion deck in test mode raises TEST_EN 5 ns before a
       sampling edge (weight bench). The logic bench changes TEST_EN and
       TEST_CAP mid-pair, 5 ns before a falling edge after an odd sample,
       with no failure (project row logic_bench).
   * - 23
     - Bootstrap stress rule cannot hold as written
     - moderate
     - Bulk at VSS; rule on abs(VGS), abs(VGD), abs(VDS).
     - Tracking bench post script, project row bootstrap_stress: 1.072,
       1.060 and 1.054 VDD at tt, slow and fast (schematic, signoff sim of
       2026-12-23).
   * - 24
     - Gate pull-down overstress
     - moderate
     - Pull-down cascoded with its gate at VDD. At turn-off the gate is first
       brought to about VDD through the boot capacitor, then a weak pull-down
       finishes through the wide cascode.
     - Tracking bench with a third switch whose input is held at VDD (1.32 V
       at fast): included in bootstrap_stress, met at every corner.
   * - R2-1
     - The transistor weight run reads 192 LSB whatever C1 weighs
     - serious
     - Test code 12 (as row 9).
     - Weight bench.
   * - R2-2
     - No transistor run exercises test-mode phase B away from mid-scale
     - serious
     - There is no floating phase B. The measured capacitor stays driven.
     - As row 10.
   * - R2-3
     - The weight estimate recovers only about half of C1's error
     - serious
     - Code 12 measures C1 directly; the sine estimator iterates (model).
     - tests/test_weight_bench.py recovers C1 set 4 and 10 LSB off;
       tests/test_weights.py and the model bench recover every weight (rows
       20 and 21).
   * - 25
     - Decision capture race seen: DECP led BITCLK by 0.11 ns at tt and
       trailed it at slow with the logic's pin loads
     - serious
     - Decision gates return to zero while CLKC is low; ready is DECP or
       DECN; BITCLK comes two long-channel inverters later; the logic stores
       each decision once, in a latch that closes as its cycle's flag rises.
     - benches/comparator_loop.sp with 41 fF on DECP, 71 fF on BITCLK and kit
       registers: BITCLK 0.58 to 0.89 ns after DECP settles, DECP held 0.57
       to 1.70 ns after the register clock (project rows decision_lag and
       decision_hold, met at tt, slow and fast, schematic). A planted fault
       with the two BITCLK inverters at minimum length gives 0.13 ns at fast
       and is caught by decision_lag.
   * - 26
     - Reference short when both registers of a capacitor are set
     - serious
     - UP and DN from one stored decision and the cycle's flag; the driver
       selects VCM with both high.
     - benches/switch.sp: 0.00013, 0.000015 and 0.0035 nA from VREFP with
       both high at tt, slow and fast (project row reference_short). Power at
       tt 1.866 uW in the whole-circuit conversion.
   * - 27
     - Whole-circuit runs stop on 'timestep too small'
     - serious
     - The kit's PSP 103 has no Newton limiting. A step that holds a whole
       decision lets an iterate of the decision latches' input nodes run to
       kilovolts, where a kit cell's gate current overflows to NaN
       (doc/notes/timestep-stops.md). The whole-circuit deck holds its steps
       below about 0.42 ns while CONV_EN is high, with reltol 1e-4 and
       default chgtol.
     - Conversion and weight at tt, slow and fast in the whole sign-off run.
   * - 28
     - Sampling switch leaks at fast with its middle node at VDD
     - serious
     - Middle node held at VCM in hold; plate side two minimum-length devices
       in series (0.433 nA at ff, 1.32 V, 70 C, VGS = 0, VDS = VDD/2).
     - Droop at fast from the sampling edge through a conversion's switching:
       0.282 LSB; tracking at fast 0.096 LSB (schematic).
   * - 29
     - Start-up conversion with no sample
     - moderate
     - CONV_EN only after a falling CLK edge that follows reset, and low at
       once while CLK is high.
     - Conversion bench prints early_done (project row startup): 0 at tt,
       slow and fast; a transistor run of the logic alone with RST_N released
       while CLK was low showed no CONV_EN before the first falling edge.
       The logic bench asserts RST_N during conversions and checks that none
       starts before a falling CLK edge (project row logic_bench).
   * - 30
     - TEST_SIGN changes while DONE is still high
     - moderate
     - TEST_SIGN is a register loaded as the last cycle's flag rises, so it
       changes only with a new conversion's decisions.
     - Weight bench prints test_sign_changes (project row test_sign_hold): 0
       at tt, slow and fast. The logic bench checks that TEST_SIGN never
       changes while DONE is high (project row logic_bench).
   * - 31
     - Tracking figure counts a fixed aperture delay
     - moderate
     - Gain, offset and one delay fitted in scripts/tracking_post.py.
     - Tracking at tt, slow and fast: 0.031, 0.079 and 0.096 LSB with 0.84,
       2.08 and 0.86 ns of delay (project row aperture_delay, schematic).
   * - 32
     - CPU time of the whole-circuit run
     - moderate
     - Benches at the port table's shortest times; decisions stored once;
       drivers cut from 28 to 14 MOSFETs; the circuit went from 2,440 to
       1,878 MOSFETs.
     - cpu_s printed by the conversion and weight benches (project rows
       conversion_cpu and weight_cpu), not met: 2,084, 2,451 and 1,888 CPU-s
       for the conversion at tt, slow and fast with the 0.2 GHz step limit
       (doc/notes/whole-circuit-runs.md).
   * - 33
     - A stale latch passes the completion check
     - serious
     - As row 25: no stale decision survives the reset phase.
     - benches/comparator_loop.sp with the sign changing at 0.1 LSB right
       after two equal decisions, at every corner: no wrong decision.
   * - 34
     - Hold leak survives the middle node at VCM
     - serious
     - As row 28: stacked plate-side devices sized for 0.45 nA at fast.
     - Droop bench at fast, worst input, from the sampling edge.
   * - 35
     - CPU budget not met by the plan's own measures
     - moderate
     - As row 32. The logic needs 1,476 MOSFETs for its 21 flip-flops and 12
       latches, so the whole circuit holds 1,878 against 1,500.
     - cpu_s at every corner, not met (row 32).
   * - 36
     - Test-mode return races the sampling
     - moderate
     - The measured capacitor returns to VCM with CONV_EN, two kit delay
       cells after the LSB-side reset has opened, and the first comparison
       waits for the loop's settling delay.
     - Transistor test-mode run of C8 pairs at mid-scale at fast
       (`make large-input`, earlier ready loop): 7.606 LSB against 7.606 LSB
       by charge balance with the other blocks' load on the top plates,
       every half equal (doc/notes/large-input-weights.md). The NAND ready
       loop starts the first comparison only after its go delay (design
       note on the ready loop); no test-mode trace was made with it.
   * - 37
     - Code 12 missing from the port table
     - moderate
     - Code 12 in the port table and the datasheet.
     - Weight bench uses code 12.
   * - 38
     - Decision released before it is stored in the revised loop: DECP held
       0.19 ns after made_q[k] when CLKC drops as BITCLK rises, and
       comparator_loop captured the decision in a flip-flop where the logic
       has a sg13g2_dllrq_1 latch
     - serious
     - Ready loop rebuilt: a NAND of the inverted decisions gives ready,
       BITCLK sets a start register (the cycle flag's own sg13g2 flip-flop
       cell), and CLKC falls only once the register's stop edge has crossed
       a seven-inverter chain on kit MIM capacitors. comparator_loop stores
       each decision in a sg13g2_dllrq_1 latch gated by a sg13g2_dfrbpq_1
       flag, with the logic's decode load on the flag.
     - comparator_loop (rows decision_lag and decision_hold, now at made_q):
       set-up 0.69, 1.02 and 0.52 ns and hold 1.14, 1.94 and 0.74 ns at tt,
       slow and fast, at least 0.53 and 0.83 ns at the crossings
       (doc/notes/ready-loop.md, doc/notes/corner-crossings.md). The planted BITCLK fault is caught at fast.
       Whole circuit: conversion and weight in CI at three corners.
   * - 39
     - Settling delay lost in the revised loop: a stateless chain swallows or
       passes on a short BITCLK pulse
     - serious
     - The start register is edge-triggered and is cleared by the chain's
       own output, so one BITCLK pulse of any width gives one whole delay.
     - benches/ready_loop.sp, driven by a 0.5 ns BITCLK pulse: one CLKC edge
       a cycle and the whole delay (5.84, 10.59 and 3.89 ns at tt, slow and
       fast); settling at slow on the extracted array 0.022 LSB
       (doc/notes/ready-loop.md).
   * - 40
     - CPU budget rests on old figures
     - serious
     - The whole-circuit benches now read user plus system time from /proc;
       ngspice's own analysis time is wall-clock time in this build and
       inflated every figure taken on a loaded machine. A conversion holds
       about 4,700 points, set by the truncation test on the circuit's own
       edges rather than by the step limits. The decks now take ngspice's
       truncation-error factor at 30 (two fifths fewer points, the same
       codes), let the idle steps grow to 10 ns between 1 ns windows at the
       CLK edges, and hold the CLKC limit at 1.2 GHz.
     - cpu_s at every corner in CI. conversion_cpu and weight_cpu are out of
       reach after three recorded attempts and stay pending with their best
       figures; mosfet_count is no longer bounded by the plan
       (doc/notes/whole-circuit-runs.md, doc/notes/cpu-solver.md). KLU
       takes 11 to 15% off a run and is not adopted yet.
   * - 41
     - Low-range power target inconsistent with the power split
     - minor
     - Low range budgeted as energy per conversion times the rate plus the
       static power, both from the conversion run.
     - Conversion bench (project row power_10k, tt, CI of 9898203): 0.266 uW
       at tt from 22.0 pJ and 0.046 uW static, 0.176 uW at slow, 1.613 uW
       at fast over a leakage floor of 1.323 uW.
   * - 42
     - DOUT is not held through tracking
     - minor
     - DOUT and TEST_SIGN are stated valid from DONE rising until CLK rises,
       in the pin and timing tables of the datasheet.
     - The logic bench checks DOUT and TEST_SIGN against the model 1 ns after
       DONE and before CLK rises, and fails on any change between.
   * - 43
     - The conversion row holds only on the bench's inputs: the drawn array's
       LSB side 8.4% heavy and C3 0.65 LSB heavy
     - serious
     - Array redrawn: Ca inward with its bottom plate on the spine, VSS fences
       between columns, tracks outside the straps' shadow, the LSB rows moved
       clear of the top-plate units, Ca drawn at 3.73 um.
     - cdac_weights (configuration cdac_array, project row sweep_error):
       0.541, 0.538 and 0.552 LSB at tt, slow and fast against 1.5, weights
       within 0.02 LSB of nominal (doc/notes/array-weights.md). Five seeded
       random input sets within +-1.0 V at tt, slow and fast: 0.394 to
       0.724 LSB, every run complete (make random-inputs of 2026-12-25,
       doc/notes/timestep-stops.md).
   * - 44
     - Runs that stop on other inputs
     - serious
     - The stop falls inside a comparator regeneration whose steps grow past
       0.3 ns. The conversion and weight decks hold the steps below 0.1 ns
       while CLKC is high, beside the 0.2 GHz limit on CONV_EN.
     - make random-inputs: four of ten runs at tt and fast stopped with the
       0.2 GHz limit alone. With the committed deck all fifteen runs of the
       five sets within +-1.0 V at tt, slow and fast completed, code error
       0.394 to 0.724 LSB (make random-inputs of 2026-12-25,
       doc/notes/timestep-stops.md).
   * - 45
     - C4's plates left the inputs before the sampling switches were off
     - serious
     - RSTL falls eight delay cells after CLK, CONV_EN two later.
     - sampling_dc and tracking_phases: 2.096 LSB at fast
       before, 0.048 to 0.161 LSB over corners and crossings
       (doc/notes/c4-release.md).
