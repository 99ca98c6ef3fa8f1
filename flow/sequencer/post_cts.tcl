# ============================================================================
# post_cts.tcl   timing repair once the clock tree is built
# ============================================================================

# The SDC is read again with the tree built, so that the port delays take
# the registers' clock arrival, and its loads need a fresh estimate.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
