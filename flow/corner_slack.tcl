# worst slack of each path group at each corner
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set handle [open $corner_report a]
    puts $handle "\ncorner $corner $check"
    close $handle
    report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}
