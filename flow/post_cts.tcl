# timing repair after the tree, with the port budgets read again on it
set ::clock_tree_built 1
source $::env(QCT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
