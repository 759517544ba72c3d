source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    report_checks -path_delay $side -corner $corner -format full_clock_expanded
    puts [format "%s_slack_%s_ns = %.4f" $check $corner [worst_slack -corner $corner -$side]]
  }
}
