# Timing repair on the built tree

# The SDC is read again so that port budgets follow the tree's mean arrival.
# ORFS has unset SDC_FILE by this stage, hence our own variable.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
