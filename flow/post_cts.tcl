# Timing repair after the clock tree

# Read the SDC again so that port budgets count from the built tree. The flow has unset
# SDC_FILE by this step, so the path comes in CONSTRAINT_SDC.
set ::clock_tree_built 1
source $::env(CONSTRAINT_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
