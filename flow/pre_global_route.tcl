source [file join [file dirname [info script]] tie_padding.tcl]

# the stock step searches at least three access points for each pin, which cost 12 CPU minutes on
# 7,400 cells, so pin access keeps one here as in detailed routing
# global routing and its repairs then run on one thread: at three corners they took 222 CPU seconds
# that way against 336 on two, with the same result
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access {*}$args -min_access_points 1
  set_thread_count 1
}
