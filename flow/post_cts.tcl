# timing repair on the built tree
set ::clock_tree_built 1
source $::env(LOS_CAL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
