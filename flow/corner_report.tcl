# worst paths of each corner and the constraints in force, for flow/run.py
set report $::env(REPORTS_DIR)/6_corner_timing.rpt
set file [open $report w]
close $file
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -corner $corner -path_delay $side -digits 4 >> $report
  }
}
write_sdc -digits 4 $::env(REPORTS_DIR)/6_corner_timing.sdc
