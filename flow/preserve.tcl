# ==============================================================================
# preserve.tcl - keep the clock taps and the DONE delay
# ==============================================================================

# The delay gates set the sampling order after the falling CLK edge and hold
# DONE back behind the last decision, so repair must neither remove nor resize them.
set delay_cells [get_cells -filter "ref_name == sg13g2_dlygate4sd3_1"]
if { [llength $delay_cells] == 0 } {
  error "preserve: no delay gates in the netlist"
}
set_dont_touch $delay_cells
