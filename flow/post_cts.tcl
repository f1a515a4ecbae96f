# Port delays from the built tree, then the repair that the clock tree step skipped
set ::clock_tree_built 1
source $::env(VDAC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
