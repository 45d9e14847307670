# Timing repair after the clock tree

# Read the constraints again with the tree built, so that clocks are propagated
# and port delays count from the clock arrival at the registers
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
