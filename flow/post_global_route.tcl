# a net repaired for antennas after detailed routing costs a second routing pass, so nets within
# 50 % of the ratio are repaired here on the global routes
repair_antennas -ratio_margin 50 -iterations 3
check_placement -verbose
