# post_cts: setup and hold repair at both corners once the clock tree is built
# the SDC again, now with propagated clocks, so that the port budgets count from the tree
set ::clock_tree_built 1
source $::env(DEVARC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
