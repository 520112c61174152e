# Horam controller timing repair after the clock tree

# Read the constraints against the built tree
# ORFS has unset SDC_FILE by this step, so the path comes as HORAM_SDC.
set ::clock_tree_built 1
source $::env(HORAM_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
