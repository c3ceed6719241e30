# Repair after the clock tree

# Time the ports from the built tree
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

# Repair setup and hold
repair_timing_helper
detailed_placement
check_placement -verbose
