sinduo threshold DAC, code 32 to 31 with bit 5 leading by 1 ns

vsupply supply 0 {vdd}
iiref 0 iref dc 10u
xbias iref vbn vbp supply 0 bias

* code lines through 1 kohm, bit 5 falls 1 ns before bits 0 to 4 rise
v5 b5s 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vlow blows 0 pwl(0 0 3n 0 3.05n {vdd})
r5 b5s b5 1k
rlow blows blow 1k
xdac thp thn blow blow blow blow blow b5 0 0 vbn vbp supply 0 tdac

* the four high samplers resting in precharge, inputs at the front end common mode
vcm cm 0 dc 0.86
xs0 cm cm thp thn 0 q0 qb0 0 0 0 0 0 supply 0 sampler
xs1 cm cm thp thn 0 q1 qb1 0 0 0 0 0 supply 0 sampler
xs2 cm cm thp thn 0 q2 qb2 0 0 0 0 0 supply 0 sampler
xs3 cm cm thp thn 0 q3 qb3 0 0 0 0 0 supply 0 sampler

.control
set num_threads=1
tran 10p 40n 0 50p
let threshold = (v(thp) - v(thn)) * 1000
meas tran before find threshold at=1.9n
meas tran after find threshold at=39.9n
meas tran lowest min threshold from=2n to=39.9n
let glitch = after - lowest
let lsb = (before - after)
echo "tdac_step_mv = $&lsb"
echo "tdac_glitch_mv = $&glitch"
.endc
.end
