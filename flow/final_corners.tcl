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

# worst setup endpoints of each corner
set path_report $::env(REPORTS_DIR)/6_finish_paths.rpt
close [open $path_report w]
foreach corner $::env(CORNERS) {
  set handle [open $path_report a]
  puts $handle "\n$corner, setup, worst 20 endpoints of each group"
  close $handle
  report_checks -path_delay max -scenes $corner -group_path_count 20 -endpoint_path_count 1 -format summary \
      -digits 4 >> $path_report
}
