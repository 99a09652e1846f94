foreach library $::env(CORNER_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set corner $::env(CORNER_NAME)

# worst slack of every path group
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
foreach delay {max min} {
  foreach format {slack_only full_clock_expanded} {
    set title "finish $corner report_checks -path_delay $delay -format $format"
    set handle [open $corner_report a]
    puts $handle "\n[string repeat = 74]\n$title\n[string repeat - 74]"
    close $handle
    report_checks -path_delay $delay -format $format -digits 4 >> $corner_report
  }
}

# worst setup endpoints
set path_report $::env(REPORTS_DIR)/6_finish_paths.rpt
set handle [open $path_report a]
puts $handle "\n$corner, setup, worst 20 endpoints of each group"
close $handle
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 -format summary -digits 4 >> $path_report
