# Timing is repaired here, with the constraints read again on the built tree, in place of the stock step
set ::clock_tree_built 1
source $::env(LOCK_DETECTOR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
