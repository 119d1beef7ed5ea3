# Port delays follow the built tree

# The SDC is read again with the tree in place, so the port delays count from the
# registers' mean clock arrival, and timing is repaired only after that.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
