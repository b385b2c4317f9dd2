# the flow unsets SDC_FILE before this step, so the path comes under a name of its own
set ::clock_tree_built 1
source $::env(TUNE_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
