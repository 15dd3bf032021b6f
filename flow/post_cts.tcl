# Output stage timing repair after the clock tree

# Re-read the budgets against the built tree
set ::clock_tree_built 1
source $::env(OUTPUT_STAGE_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
