# Trim logic repair after the clock tree

# Measure port budgets on the built tree
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
