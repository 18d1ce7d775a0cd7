# Worst setup and hold slack of each corner, on the final extraction
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
