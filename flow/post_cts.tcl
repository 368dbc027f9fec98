# ============================================================================
# post_cts.tcl  Port budgets on the built tree, then timing repair
# ============================================================================

# The SDC is read again with the tree in place, so that its port delays
# count from the mean clock arrival before hold and setup are repaired.
set ::clock_tree_built 1
source $::env(CRUVET_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
estimate_parasitics -placement
