source /opt/signoff/sdc.tcl

# clocks
# both come from the lane's divider and rise together
create_clock -name ck200 -period 5 -waveform {0 2.5} [get_ports ck200]
create_clock -name ck100 -period 10 -waveform {0 5} [get_ports ck100]

# ck100 rises 12.2 to 14.7 ps ahead of ck200 at the divider, ck100_skew_early_ps at ss and
# ck100_skew_late_ps at ff from the demux bench
set_clock_latency -source -early -0.0147 [get_clocks ck100]
set_clock_latency -source -late -0.0122 [get_clocks ck100]

# drive and load
# 10 fF is the demux bench's estimate for a pin of the logic, used here for every pin outside
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# lane inputs
# the demux launches d and mon on the falling ck200 edge
# max is demux_out_late_ps at ss and min is demux_out_early_ps at ff, both from the demux bench
set lane_inputs [get_ports {d[*] mon[*]}]
set_input_delay {*}[at_mean_arrival ck200] -clock_fall -max 0.403 $lane_inputs
set_input_delay {*}[at_mean_arrival ck200] -clock_fall -min 0.211 $lane_inputs

# reset
# rst_n is asserted asynchronously and released through the two-stage synchroniser of each clock
# its paths keep a bound of one ck100 period and need no hold check
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# lane codes
# the threshold DAC latches take ck100 at the port, not through the tree, and a code bit must
# not change within 100 ps after its rising edge
# half a ck100 period is a budget for the DAC ahead of that edge
set lane_outputs [get_ports {idac[*] bw[*] vga[*] mute thh[*] thl[*] thm[*] trim_*}]
set_output_delay -clock ck100 -max 5 $lane_outputs
set_output_delay -clock ck100 -min -0.1 $lane_outputs

# host port
# half a ck100 period each way is a budget for the host
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}[at_mean_arrival ck100] -max 5 $host_inputs
set_input_delay {*}[at_mean_arrival ck100] -min 0 $host_inputs

set host_outputs [get_ports {word[*] word_valid reg_rdata[*]}]
set_output_delay {*}[at_mean_arrival ck100] -max 5 $host_outputs
set_output_delay {*}[at_mean_arrival ck100] -min 0 $host_outputs
