# ==============================================================================
# post_cts.tcl  --  timing repair of sar_logic against the built tree
# ==============================================================================

# Read again with the tree in place, so the SDC propagates the clock
set ::clock_tree_built 1
read_sdc $::env(SAR_LOGIC_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
