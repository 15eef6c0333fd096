# ----------------------------------------------------------------------
# post_cts.tcl    Timing repair against the built clock tree
# ----------------------------------------------------------------------

# Constraints again
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Setup and hold repair
repair_timing_helper

# Legalise
detailed_placement
check_placement -verbose
