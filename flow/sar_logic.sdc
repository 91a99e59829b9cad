# ==============================================================================
# sar_logic.sdc - timing constraints of the conversion control
# ==============================================================================

set sample_period  1000.0
set sample_high    200.0
set bit_period     9.0
set decision_lag   0.3
set decision_hold  0.3
set test_settle    100.0
set pin_load       0.020
set driver_load    0.010
set block_load     0.008

# ------------------------------------------------------------------------------
# Netlist tracing
# ------------------------------------------------------------------------------

# Synthesis hides the register names, so the bit-cycle flops and decision
# latches are found by their connections. Buffers added by repair are skipped.
proc driver_pin { pin } {
  while 1 {
    set net [get_nets -of_objects $pin]
    set driver [get_pins -of_objects $net -filter "direction == output"]
    if { [llength $driver] != 1 } {
      error "sar_logic.sdc: no single driver for [get_full_name $pin]"
    }
    set cell [get_cells -of_objects $driver]
    if { ![string match sg13g2_buf_* [get_property $cell ref_name]] } {
      return $driver
    }
    set pin [get_pins [get_full_name $cell]/A]
  }
}

proc is_flop_output { pin } {
  set cell [get_cells -of_objects $pin]
  return [string match sg13g2_dfrbp* [get_property $cell ref_name]]
}

# Decision latches and the flop that closes each, in cycle order
set latches [get_cells -filter "ref_name == sg13g2_dllrq_1"]
set gate_flop [dict create]
set previous  [dict create]

foreach latch $latches {
  set q [driver_pin [get_pins [get_full_name $latch]/GATE_N]]
  if { ![is_flop_output $q] } {
    error "sar_logic.sdc: [get_full_name $latch] is not gated by a flop"
  }
  set flop [get_full_name [get_cells -of_objects $q]]
  dict set gate_flop $flop [get_full_name $latch]
  set d [driver_pin [get_pins $flop/D]]
  dict set previous $flop [expr {[is_flop_output $d] ? [get_full_name [get_cells -of_objects $d]] : ""}]
}

set cycle_flops {}
set flop ""
while { [llength $cycle_flops] < [dict size $gate_flop] } {
  set next ""
  dict for {candidate before} $previous {
    if { $before eq $flop } { set next $candidate }
  }
  if { $next eq "" } {
    error "sar_logic.sdc: the bit-cycle flops do not form one chain"
  }
  lappend cycle_flops $next
  set flop $next
}

if { [llength $cycle_flops] != 12 } {
  error "sar_logic.sdc: expected 12 decision latches, found [llength $cycle_flops]"
}

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# The port table's shortest high and low times, so every slower rate is covered
create_clock -name CLK -period $sample_period -waveform [list 0 $sample_high] [get_ports CLK]

# The shortest bit cycle seen, at the fast corner
create_clock -name BITCLK -period $bit_period [get_ports BITCLK]

# Each decision latch closes on its own flag made_q[k]. The flags are created
# only once the tree is built, because the tree builder fails on a clock at a
# flop output.
set cycle_clocks {}
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set cycle 0
  foreach flop $cycle_flops {
    incr cycle
    create_generated_clock -name made_$cycle -source [get_ports BITCLK] -divide_by 1 \
      [get_pins $flop/Q]
    lappend cycle_clocks made_$cycle
  }
}

set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold  0.02 [all_clocks]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set pin_inputs [get_ports {CLK RST_N TEST_EN TEST_CAP*}]
set_drive            0.2 $pin_inputs
set_input_transition 0.2 $pin_inputs

# The comparator and the loop end in inverters about the size of an inv_2
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports {DECP BITCLK}]

set_load $pin_load    [get_ports {DOUT* DONE TEST_SIGN}]
set_load $driver_load [get_ports {UP* DN*}]
set_load $block_load  [get_ports {CONV_EN RSTL}]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# DECP settles at least decision_lag before BITCLK rises at the bit-cycle
# flops, and stays valid at least decision_hold after the flag that closes its
# latch, as the comparator-and-loop bench measures both.
foreach flop $cycle_flops {
  set_input_delay -max [expr {$bit_period - $decision_lag}] -clock BITCLK \
    -reference_pin [get_pins $flop/CLK] -add_delay [get_ports DECP]
}

set cycle 0
foreach clock $cycle_clocks {
  set latch [dict get $gate_flop [lindex $cycle_flops $cycle]]
  incr cycle
  set_input_delay -min $decision_hold -clock $clock \
    -reference_pin [get_pins $latch/GATE_N] -add_delay [get_ports DECP]
}

# The tester changes the test pins only while CLK is low, from the falling
# edge to test_settle before the next rising edge.
set test_inputs [get_ports {TEST_EN TEST_CAP*}]
set_input_delay -clock CLK -clock_fall -min 0.0 $test_inputs
set_input_delay -clock CLK -clock_fall -max [expr {$sample_period - $sample_high - $test_settle}] \
  $test_inputs

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# RST_N is released while CLK is low and no conversion runs
set_false_path -from [get_ports RST_N]

# CLK clears the bit-cycle flops asynchronously. BITCLK runs only after
# CONV_EN, which waits for the late CLK tap, so the release is ordered by the
# logic and the loop, not by a clock edge.
set_false_path -from [get_clocks CLK] -to [get_clocks BITCLK]

# A flag starts no path of its own into the bit-cycle flops: the same path
# is timed from BITCLK through the flop, while the flag's copy of BITCLK's
# falling edge never happens.
if { [llength $cycle_clocks] > 0 } {
  set_false_path -from [get_clocks $cycle_clocks] -to [get_clocks BITCLK]
}

set cycle 0
foreach clock $cycle_clocks {
  set latch [dict get $gate_flop [lindex $cycle_flops $cycle]]
  incr cycle

  # A latch closes once a conversion, so its hold is judged only against the
  # DECP hold of its own cycle.
  set others [lsearch -all -inline -exact -not $cycle_clocks $clock]
  set_false_path -hold -from [get_clocks $others] -to [get_pins $latch/D]
}

# The last flag rises only after CLK has fallen, at least the high time after
# the rising edge that steps the test phase.
if { [llength $cycle_clocks] == 12 } {
  set_max_delay $sample_high -ignore_clock_latency -from [get_clocks CLK] -to [get_clocks made_12]
  set_false_path -hold -from [get_clocks CLK] -to [get_clocks made_12]
}
