tia gain loop, loop gain and start-up from zero supply

.option klu gminsteps=0

* loop broken at the amplifier output for the loop gain
vsup vdd 0 {vdd}
xopen vc vcn vcp vdd 0 tia_bias
lbreak vc vcn 1t
cinject vcn inject 1
vinject inject 0 dc 0 ac 1

* loop closed on a supply ramped from zero
vramp vdd_ramp 0 pwl 0 0 1u {vdd}
xclosed vc_ramp vc_ramp vcp_ramp vdd_ramp 0 tia_bias

* series gates of the tia's three stages on each loop
xcn_open 0 vcn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.78 l=0.15 m=4
xcn2_open 0 vcn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.209 l=0.15 m=7
xcp_open vdd vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.365 l=0.35 m=4
xcp2_open vdd vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8135 l=0.35 m=4
xcp3_open vdd vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.418 l=0.35 m=4
xcn_ramp 0 vc_ramp 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.78 l=0.15 m=4
xcn2_ramp 0 vc_ramp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.209 l=0.15 m=7
xcp_ramp vdd_ramp vcp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=1.365 l=0.35 m=4
xcp2_ramp vdd_ramp vcp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=1.8135 l=0.35 m=4
xcp3_ramp vdd_ramp vcp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=2.418 l=0.35 m=4

.control
set num_threads=1

op
let vc_rest = v(vc)
set vc_rest = "$&vc_rest"
echo "tia_loop_vcn_v = $vc_rest"

ac dec 20 10 1g
let loop = -v(vc) / v(vcn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac dc_gain find loop_db at=10
meas ac crossover when loop_db=0 fall=1
meas ac phase find loop_phase at=crossover
let margin = 180 + phase
let crossover_mhz = crossover / 1e6
echo "tia_loop_gain_db = $&dc_gain"
echo "tia_loop_crossover_mhz = $&crossover_mhz"
echo "tia_loop_pm_deg = $&margin"

tran 5n 20u 0 20n uic
let error = abs(v(vc_ramp) - $vc_rest)
meas tran settled when error=2m cross=last
meas tran vc_end find v(vc_ramp) at=20u
let settle_us = settled / 1e-6
let end_error = 1000 * abs(vc_end - $vc_rest)
echo "tia_loop_settle_us = $&settle_us"
echo "tia_loop_start_error_mv = $&end_error"
.endc

.end
