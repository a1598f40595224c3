# ----------------------------------------------------------------------------
# post_cts.tcl    Timing repair on the built clock trees
# ----------------------------------------------------------------------------

# The constraints are read again once the trees exist, so that both clocks
# are propagated before the repair.
set ::clock_tree_built 1
source $::env(TRIM_REG_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
