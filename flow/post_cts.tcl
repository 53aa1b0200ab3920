# Timing repair after the tree

set ::clock_tree_built 1
source $::env(TUNE_SEARCH_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
