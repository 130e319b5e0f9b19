# Sequencer timing repair after the clock tree

# Read the constraints against the built tree
# Port delays count from the tree's mean arrival, so read the SDC again once the tree is built.
set ::clock_tree_built 1
source $::env(CTRL_SDC)

# Estimate the wires again, since the SDC set the loads anew
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
