# PORT DELAYS AGAINST THE TREE
# The stock repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING) and made here instead,
# once the port delays count from the mean clock arrival of the built tree.
set ::clock_tree_built 1
source $::env(COLUMN_LOGIC_SDC)

# REPAIR AND LEGALISE
repair_timing_helper
detailed_placement
