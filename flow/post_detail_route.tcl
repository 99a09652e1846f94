# the first pass takes the access points of global routing (-no_pin_access), and diodes added after
# detailed routing may have none, so the stock repair, which would route again with the same
# arguments, is skipped and every further pass here searches pin access itself
set arguments [lsearch -all -inline -not -exact $::env(DETAILED_ROUTE_ARGS) -no_pin_access]
set passes 0
while { [check_antennas] && $passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) } {
  repair_antennas
  detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt -output_maze $::env(RESULTS_DIR)/maze.log \
    {*}$arguments
  incr passes
}
