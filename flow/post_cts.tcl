# port budgets move to the mean arrival of the built tree
set ::clock_tree_built 1
source $::env(PONTRIM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
