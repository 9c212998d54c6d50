# POST_CTS_TCL of the flow. The stock repair after the tree is skipped
# (SKIP_CTS_REPAIR_TIMING) and done here once the SDC has been read again
# with propagated clocks. SDC_FILE is no longer set at this step, so the
# configuration passes the path as RUNRC_SDC.
set ::clock_tree_built 1
source $::env(RUNRC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
