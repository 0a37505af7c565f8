# =============================================================================
# post_cts.tcl                     timing repair after the clock tree
# =============================================================================
# The flow has unset SDC_FILE by this step, so the path comes as DECIMATOR_SDC.
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)
repair_timing_helper
detailed_placement
