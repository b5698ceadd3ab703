# constraints again with the tree built, so that the clocks are propagated
set ::clock_tree_built 1
source $::env(ODISYN_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
