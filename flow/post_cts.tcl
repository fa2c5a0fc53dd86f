# Timing repair after the tree
set ::clock_tree_built 1
source $::env(HAAXO_SDC)
repair_timing_helper
detailed_placement
