# Timing repair after the clock tree
# Source the SDC again so that port budgets count from the tree's mean arrival.
# ORFS has unset SDC_FILE by now, so the path comes as KLOVCO_SDC.
set ::clock_tree_built 1
source $::env(KLOVCO_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
