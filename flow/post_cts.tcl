# Port delays against the built tree, then the repair that CTS skipped
set_dont_touch [get_cells u_phase.u_gclk]
set ::clock_tree_built 1
source $::env(TUNER_SDC)
# A load set after the parasitics is timed wrongly until they are estimated again
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
