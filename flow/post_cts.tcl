# Port budgets move to the mean register clock arrival once the tree exists, so the SDC is
# read again before the repair.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

repair_timing_helper
detailed_placement
