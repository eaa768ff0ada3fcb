# Timing repair after the tree

# read the SDC again so that port budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(TONWELL8_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
