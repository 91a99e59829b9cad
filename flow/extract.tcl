# ==============================================================================
# extract.tcl - parasitics of the routed conversion control
# ==============================================================================

read_db $::env(ROUTED_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(ROUTED_SPEF)
