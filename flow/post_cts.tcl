# ============================================================================
# post_cts.tcl  port budgets on the built tree, then timing repair
# ============================================================================
# SDC_FILE is unset by this stage, so the config passes the SDC's path as
# SEQUENCER_SDC.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
