# ==============================================================================
# pre_cts.tcl - release the delay gates for the clock tree
# ==============================================================================

# The first CLK tap sits on the clock net, and the tree builder stops when it
# cannot reconnect a held instance. post_cts.tcl holds the gates again.
unset_dont_touch [get_cells -filter "ref_name == sg13g2_dlygate4sd3_1"]

# Held instances were skipped when the supplies were connected at the grid
global_connect
