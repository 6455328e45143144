# ------------------------------------------------------------------------------
# post_cts.tcl   timing repair on the built tree
# ------------------------------------------------------------------------------
# The flow's own post-CTS repair is skipped (SKIP_CTS_REPAIR_TIMING): the SDC is read again
# with the tree built, so that its clocks are propagated, then setup and hold are repaired.

set ::clock_tree_built 1
source $::env(RESTROBE_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
