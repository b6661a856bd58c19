# ------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then repair
# ------------------------------------------------------------------------

# SDC_FILE is unset at this stage, so the path comes as BIST_SDC.
set ::clock_tree_built 1
source $::env(BIST_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
