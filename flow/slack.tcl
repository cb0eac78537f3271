source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK BY CORNER
# report_worst_slack -corner stops with STA-0562 in this build, so each corner gets its own
# report_checks.
set path $::env(REPORTS_DIR)/6_final_slack.rpt
close [open $path w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $path a]
    puts $report "=== $corner $check"
    close $report
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $path
  }
}
