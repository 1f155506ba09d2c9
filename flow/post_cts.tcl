# Timing repair after the clock tree
# The port budgets count from the tree's mean arrival, which exists only once the tree is
# built, so the SDC is read again here. SDC_FILE is unset at this stage.
set ::clock_tree_built 1
read_sdc $::env(RAKKEL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
