# worst slack of each path group at each corner
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set file [open $report a]
    puts $file "corner $corner $delay"
    close $file
    report_checks -corner $corner -path_delay $delay -format slack_only -digits 4 >> $report
  }
}
