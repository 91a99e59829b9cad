# ==============================================================================
# post_cts.tcl - constraints and repair once the clock tree is built
# ==============================================================================

# The decision-latch clocks exist only with the tree built, and the flow has
# dropped SDC_FILE by this step, so the constraints come in under their own name.
source $::env(ORTOLAN_FLOW)/preserve.tcl
set ::clock_tree_built 1
source $::env(ORTOLAN_SDC)
set_propagated_clock [all_clocks]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
