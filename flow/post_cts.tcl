# ==================================================================================================
# post_cts.tcl  timing repair once the clock tree is built
# ==================================================================================================
# ORFS has cleared SDC_FILE by this step, so the SDC comes in under its own name.
set ::clock_tree_built 1
source $::env(LOADER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
