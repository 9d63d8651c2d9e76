# ============================================================================
# post_cts.tcl  Timing repair after clock tree synthesis
# ============================================================================
set ::clock_tree_built 1
source $::env(HAUDO_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
