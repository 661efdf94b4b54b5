# Timing repair after the tree
# Reading the SDC again makes the clock ideal, so it is propagated once more
# before repair.
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)
set_propagated_clock [all_clocks]

repair_timing_helper
detailed_placement
check_placement -verbose
