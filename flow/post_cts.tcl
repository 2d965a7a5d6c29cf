# Port budgets again, now against the built tree, then the repair that the CTS step skips
set ::clock_tree_built 1
source $::env(TRIO_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
