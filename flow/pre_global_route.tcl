source [file join [file dirname [info script]] tie_padding.tcl]

# the stock step searches at least three access points for each pin, which cost 12 CPU minutes on
# 7,400 cells, so pin access keeps one here as in detailed routing
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access {*}$args -min_access_points 1
}
