# After the clock tree: read the constraints again with the tree's latency
# (propagated clock) and repair setup and hold against both corners.
set ::clock_tree_built 1
source $::env(ONECIM_SDC)
repair_timing_helper
detailed_placement
