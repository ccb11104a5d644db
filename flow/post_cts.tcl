# Run by the flow after the clock tree is built (POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC
# is read again now that the tree exists, so that the port budgets count from the registers' mean clock
# arrival, and timing is repaired against those budgets. The flow unsets SDC_FILE by this stage;
# flow/config.mk passes the path as JERIT_SDC.
set ::clock_tree_built 1
log_cmd read_sdc $::env(JERIT_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "post_cts.tcl: detailed placement failed after timing repair: $msg"
}
check_placement -verbose
report_worst_slack -max
report_worst_slack -min
