# Caval repair after the clock tree

# Read the SDC again on the built tree, so that port delays count from the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(CAVAL_SDC)
estimate_parasitics -placement

# repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
