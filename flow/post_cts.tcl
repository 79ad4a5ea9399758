# The budgets of sdi, load and sdo follow the mean arrival of the built tree, so the SDC is read again
# before timing is repaired. SDC_FILE is no longer set at this step.
set ::clock_tree_built 1
source $::env(KAZDEL_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
