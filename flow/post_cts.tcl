# Port budgets after the clock tree

# Read the SDC again so that the port delays count from the built tree
set ::clock_tree_built 1
source $::env(PLL_SDC_FILE)

# Repair and legalise
repair_timing_helper
detailed_placement
