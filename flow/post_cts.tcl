# Timing repair after the tree

# Read the constraints with the tree in place
set ::clock_tree_built 1
read_sdc $::env(WAKE_SDC_FILE)

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
