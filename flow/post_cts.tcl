# Timing repair after the clock tree

# Reread the constraints so that port budgets count from the built tree
set ::clock_tree_built 1
source $::env(WAKE_SEQUENCER_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
