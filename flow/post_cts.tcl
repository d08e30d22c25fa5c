# HOLD REPAIR ON THE BUILT TREE
# The flow has unset SDC_FILE by now, so the SDC comes under its own name.
set ::clock_tree_built 1
source $::env(EDGE_SEQ_SDC)
repair_timing_helper
detailed_placement
