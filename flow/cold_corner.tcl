# setup slack at ss, 1.60 V and -40 C on the routed netlist, a corner that the flow does not repair
read_liberty $::env(COLD_LIB_FILE)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set corner_report $::env(REPORTS_DIR)/6_finish_ss_n40c.rpt
close [open $corner_report w]
foreach format {slack_only full_clock_expanded} {
  set title "finish ss_n40c report_checks -path_delay max -format $format"
  set handle [open $corner_report a]
  puts $handle "\n[string repeat = 74]\n$title\n[string repeat - 74]"
  close $handle
  report_checks -path_delay max -format $format -digits 4 >> $corner_report
}
