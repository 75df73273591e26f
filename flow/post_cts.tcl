# timing repair after the tree, with the constraints read again on the propagated clock
set ::clock_tree_built 1
source $::env(TRIM_SEARCH_SDC)
repair_timing_helper
detailed_placement
