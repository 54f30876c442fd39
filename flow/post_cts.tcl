# The port delays count from the clock tree's mean arrival, so the constraints are read again
# once the tree exists, and timing is repaired here instead of in the stock CTS step.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
