# Repair after the clock tree

# Reread the constraints so that the ports count from the tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
