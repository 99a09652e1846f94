# a net repaired for antennas after detailed routing costs a second routing pass, so nets within
# 50 % of the ratio get diodes here on the global routes
# jumpers are left out because they crowd met1, which stopped global routing on congestion
repair_antennas -ratio_margin 50 -iterations 3 -diode_only
check_placement -verbose
