# ============================================================================
# corner_timing.tcl  routed slack at one corner, 5 % derate
# ============================================================================
# Each corner gets its own session with its own Liberty alone, because with
# several corners loaded a propagated clock's latency can mix them.

# ---------------------------------------------------------------- design
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)

# ---------------------------------------------------------------- parasitics
# The kit has nominal extraction rules only, so the corner's RC is the
# nominal extraction scaled by RC_SCALE.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set scale $::env(RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(CORNER_SPEF)

# ---------------------------------------------------------------- constraints
# The SPEF is read before the SDC, for the mean clock arrival, and again
# after it, because a load set later is timed wrongly until then.
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
read_spef $::env(CORNER_SPEF)
source $::env(SEQUENCER_SDC)
read_spef $::env(CORNER_SPEF)
set_propagated_clock [all_clocks]

report_parasitic_annotation
check_setup -verbose

# ---------------------------------------------------------------- slack
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
