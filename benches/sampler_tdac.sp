sinduo threshold DACs at code 0, the sampler bench's thresholds

.csparam vhalf={vdd/2}

vgnd vss 0 0
vsupply supply 0 {vdd}

iiref 0 iref dc 10u
xbias iref vbp_vga vbp_idac vbp_tdac supply vss bias

* high DAC with its sign low, low DAC with its sign set, as in the lane
* ck100 held low leaves the retiming latches transparent, so the operating point sees code 0
xth th_hp th_hn vss vss vss vss vss vss vss vss vss vbp_tdac supply vss tdac
xtl th_lp th_ln vss vss vss vss vss vss vss supply vss vbp_tdac supply vss tdac
cw_thhp th_hp vss 10f   ; wire estimate, four samplers
cw_thhn th_hn vss 10f   ; wire estimate, four samplers
cw_thlp th_lp vss 10f   ; wire estimate, four samplers
cw_thln th_ln vss 10f   ; wire estimate, four samplers

.control
set num_threads=1
op

* code 0 at the switches
* Every element must be steered off, the high DAC's sign off and the low DAC's on.
let wrong = (v(xth.sign_on) gt vhalf) + (v(xth.sign_off) lt vhalf)
let wrong = wrong + (v(xtl.sign_on) lt vhalf) + (v(xtl.sign_off) gt vhalf)
foreach element b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7
  let wrong = wrong + (v(xth.on_$element) gt vhalf) + (v(xth.off_$element) lt vhalf)
  let wrong = wrong + (v(xtl.on_$element) gt vhalf) + (v(xtl.off_$element) lt vhalf)
end

* replica loops closed
* An output more than 0.3 V from mid-supply has left the range in which the replica
* amplifier holds its input at its trip point, so the operating point is not the DAC's.
foreach output th_hp th_hn th_lp th_ln
  let wrong = wrong + (abs(v($output) - vhalf) gt 0.3)
end

if wrong gt 0
  echo "Error: the threshold DACs are not settled at code 0"
end

let high = 1000*(v(th_hp) - v(th_hn))
let low = 1000*(v(th_lp) - v(th_ln))
echo "threshold_high_mv = $&high"
echo "threshold_low_mv = $&low"
foreach output th_hp th_hn th_lp th_ln
  let level = v($output)
  echo "$output = $&level"
end
.endc

.end
