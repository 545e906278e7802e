# ==============================================================================
# post_cts.tcl    timing repair after the clock tree is built
# ==============================================================================

# constraints with the tree built
set ::clock_tree_built 1
source $::env(UMARING_SDC)
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
