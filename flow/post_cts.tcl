# Port budgets count from the built tree: read the constraints again, then repair.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
