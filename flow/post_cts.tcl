# Timing repair after the clock tree

# Read the SDC again with the tree built
set ::clock_tree_built 1
source $::env(IREF_SDC_FILE)

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
