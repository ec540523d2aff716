# Timing repair once the tree is built

# The port delays count from the registers' mean clock arrival, which exists only now,
# so the constraints are read again before repair.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
