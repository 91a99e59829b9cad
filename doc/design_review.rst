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
second reading of the plan and the specification. The table gives each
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
     - The comparator's SR latch holds DECP/DECN. BITCLK is taken from the
       ready detector after two more gates.
     - benches/comparator_loop.sp prints DECP lead over BITCLK (0.42 ns or
       more for 0.2 mV and 100 mV inputs). The whole-circuit conversion at tt
       showed only 0.15 ns at a near full-scale input, and the logic stored
       the old decision: open, see doc/notes/decision-race.md. STA of the
       routed logic is pending with the flow.
   * - 2
     - False ready while both StrongARM outputs dip to their common mode
     - serious
     - Ready gate skewed below the common-mode minimum.
     - benches/comparator_loop.sp at slow with a 0.1 LSB input prints the
       smallest output split at ready.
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
     - Weight bench prints every CDAC weight (cdac_w8 to cdac_w11 against
       15 LSB). Extracted array and model DNL are pending.
   * - 6
     - Top-plate parasitic shrinks the reach
     - moderate
     - Bench inputs kept within +-0.93 V.
     - Conversion bench prints reach_v from the fitted gain.
   * - 7
     - Droop at fast through an off sampling switch
     - serious
     - Two sampling devices in series, the middle node pulled to VDD in
       hold, so the top-side device is off at VGS = -0.5 V. Longer channels
       leak more in this kit, so none is used.
     - Droop bench at fast: 0.0024 LSB (schematic, whole sign-off run).
   * - 8
     - CPU time of the whole-circuit run
     - moderate
     - Logic kept small; only needed nodes saved; one whole-circuit deck
       serves the conversion and power rows.
     - Conversion bench prints cpu_s. A 1 ns largest step, needed for the
       run to complete, puts the run above the 15-minute budget.
   * - 9
     - Weight at mid-scale is blind to C1
     - serious
     - Test code 12 keeps C1 at VCM during the conversion, so the pair
       difference measures C1 against the other capacitors.
     - Weight bench (transistors against the same procedure on the CDAC's
       simulated weights); tests/test_weight_bench.py shows the blind
       procedure reads 192 for a C1 of 202 and code 12 reads 202.
   * - 10
     - Floating plate turns a driver's channel on at large inputs
     - serious
     - No plate floats (first fix of the finding).
     - Weight bench. A transistor test-mode run at large inputs is pending.
   * - 11
     - Slope bias of a fixed pair order
     - moderate
     - Superseded by row 21.
     - See row 21.
   * - 12
     - Noise budget arithmetic
     - moderate
     - Comparator design maximum 500 uV, limit 650 uV.
     - Comparator noise bench; the model run with 800 uV is pending.
   * - 13
     - C1 test-mode headroom
     - moderate
     - The input is not scaled during a test conversion, so pairs whose
       input plus or minus the weight leaves the reach are excluded and
       counted.
     - Pending with the model.
   * - 14
     - Floating plate clamped at large inputs
     - serious
     - No plate floats.
     - Weight bench; large-input transistor run pending (row 10).
   * - 15
     - SNDR fallback wrong
     - moderate
     - Comparator acceptance limit 650 uV, design maximum 500 uV.
     - Pending with the model (750 uV run must fall below 57 dB).
   * - 16
     - Droop budget at fast capacitance
     - moderate
     - Leakage budget 0.45 nA differential at fast.
     - Droop bench prints each side's leakage.
   * - 17
     - CPU time not shown to fit
     - moderate
     - CLK 1 us high and 1.5 us low in the whole-circuit benches.
     - Conversion bench prints cpu_s at every corner.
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
     - The estimator iterates on the stored codes (model).
     - Pending with the model.
   * - 21
     - Slope bias with a free-running sine
     - serious
     - TEST_SIGN runs + - - + over each pair of pairs, and the estimate
       averages D+ - D- whatever the order.
     - Logic implements the order; weight bench pairs either order.
       Estimator test on a half-period sine is pending with the model.
   * - 22
     - Test-mode inputs changing just before the sampling edge
     - moderate
     - TEST_EN and TEST_CAP are registered on the rising CLK edge that
       starts a pair, and TEST_SIGN restarts at the positive half after a
       change. The measured capacitor is driven from the delayed clock.
     - Logic bench case pending with the logic's self-checking bench.
   * - 23
     - Bootstrap stress rule cannot hold as written
     - moderate
     - Bulk at VSS; rule on abs(VGS), abs(VGD), abs(VDS).
     - Tracking bench prints the largest terminal-pair voltages: 1.54 V at
       tt against 1.32 V, not met, listed as bootstrap_stress.
   * - 24
     - Gate pull-down overstress
     - moderate
     - Pull-down cascoded with its gate at VDD; the cascode protects only
       while tracking, so M13 still sees 1.47 V at turn-off.
     - Tracking bench with the overrange input at 1.32 V: 1.79 V, not met,
       listed as bootstrap_stress.
   * - R2-1
     - The transistor weight run reads 192 LSB whatever C1 weighs
     - serious
     - Test code 12 (as row 9).
     - Weight bench.
   * - R2-2
     - No transistor run exercises test-mode phase B away from mid-scale
     - serious
     - There is no floating phase B. The measured capacitor stays driven.
     - A transistor test-mode run at large inputs is pending.
   * - R2-3
     - The weight estimate recovers only about half of C1's error
     - serious
     - Code 12 measures C1 directly; the sine estimator iterates (model).
     - tests/test_weight_bench.py recovers C1 set 4 and 10 LSB off;
       the sine estimator test is pending with the model.
