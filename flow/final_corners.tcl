# worst slack of every path group at each corner, after extraction
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    foreach format {slack_only full_clock_expanded} {
      set title "finish $corner report_checks -path_delay $delay -format $format"
      set handle [open $corner_report a]
      puts $handle "\n[string repeat = 74]\n$title\n[string repeat - 74]"
      close $handle
      report_checks -path_delay $delay -scenes $corner -format $format -digits 4 >> $corner_report
    }
  }
}
