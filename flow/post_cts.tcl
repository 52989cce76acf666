# Repair timing on the built tree. ORFS has unset SDC_FILE by now, so the path comes as ABELIFT_SDC.
set ::clock_tree_built 1
source $::env(ABELIFT_SDC)
repair_timing_helper
detailed_placement
