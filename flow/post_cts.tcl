# Repair after the clock tree

# Read the constraints again so that port budgets count from the built tree
set ::clock_tree_built 1
source $::env(CHOBREL_SDC)

repair_timing_helper
detailed_placement
