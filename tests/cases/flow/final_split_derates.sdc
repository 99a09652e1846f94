###############################################################################
# Created by write_sdc
###############################################################################
current_design sinduo_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ck200 -period 5.0000 [get_ports {ck200}]
create_clock -name ck100 -period 10.0000 [get_ports {ck100}]
set_propagated_clock [get_clocks {ck200}]
set_propagated_clock [get_clocks {ck100}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {rst_n}] 10.0000
set_false_path -hold\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {word_valid}]
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -early -net_delay 0.9700
set_timing_derate -late -cell_delay 1.0800
set_timing_derate -late -net_delay 1.0400
###############################################################################
# Design Rules
###############################################################################
