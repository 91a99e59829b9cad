# ==============================================================================
# sta.tcl - routed timing at one Liberty corner
# ==============================================================================

set corner  $::env(STA_CORNER)
set reports $::env(STA_REPORTS)

read_liberty $::env(STA_LIBERTY)
read_db      $::env(ROUTED_ODB)

set ::clock_tree_built 1
read_sdc $::env(ORTOLAN_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

set fields {slew cap fanout input_pin}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields $fields \
  -digits 3 > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields $fields \
  -digits 3 > $reports/hold_$corner.rpt
report_checks -unconstrained -path_delay max -group_path_count 100 -format end \
  > $reports/unconstrained_$corner.rpt
report_clock_properties > $reports/clocks_$corner.rpt
check_setup -verbose > $reports/check_setup_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical_$corner.rpt

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# A decision latch is open from the rising CLK edge until its flag closes it,
# so DECP always arrives through an open latch and OpenSTA reports its setup
# slack as zero with time borrowed. The margin to the closing edge is the
# borrow still left, which is what the latch setup figure takes.
proc closing_margin { pin } {
  sta::redirect_string_begin
  report_checks -to $pin -path_delay max -digits 4
  set text [sta::redirect_string_end]
  if { ![regexp {(-?[0-9.]+)\s+slack \(} $text -> slack] } {
    error "sta: no setup check at [get_full_name $pin]"
  }
  if { $slack < 0 } {
    return $slack
  }
  if { [regexp {max time borrow\s+(-?[0-9.]+)} $text -> most]
       && [regexp {actual time borrow\s+(-?[0-9.]+)} $text -> used] } {
    return [expr {$most - $used}]
  }
  return $slack
}

set latch_pins [get_pins -of_objects [all_registers -level_sensitive] -filter "direction == input"]
set latch_data {}
foreach pin $latch_pins {
  if { [get_property $pin lib_pin_name] eq "D" } { lappend latch_data $pin }
}
if { [llength $latch_data] != 12 } {
  puts stderr "sta: expected 12 decision latches, found [llength $latch_data]"
  exit 1
}

# Setup over every endpoint, latches by their closing margin
set setup_slack 1e30
foreach pin [concat [all_registers -data_pins] [all_registers -async_pins] [all_outputs]] {
  if { [lsearch -exact $latch_data $pin] >= 0 } {
    set slack [closing_margin $pin]
  } else {
    set slack [get_property $pin slack_max]
  }
  if { $slack ne "INF" && $slack < $setup_slack } {
    set setup_slack $slack
  }
}

set hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]

set latch_report [open $reports/latch_margin_$corner.rpt w]
foreach pin $latch_data {
  puts $latch_report [format "%-12s %8.4f" [get_full_name $pin] [closing_margin $pin]]
}
close $latch_report

# An unconstrained design reports an infinite slack, which must not pass
foreach {name slack} [list setup $setup_slack hold $hold_slack] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts stderr "sta: no constrained $name path at the $corner corner"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.4f" $name $corner $slack]
}
