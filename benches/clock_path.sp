sinduo clock path, bench phase to sampler clock pin
.include $ROOT/spice/lane.spice

* supplies and reference
vsupply supply 0 {vdd}
iiref 0 iref dc 10u
iph 0 pd dc 24.4u

* four phases through 100 ohm, 50 ps edges
vck0 ck_source0 0 pulse(0 {vdd} 0.5n 50p 50p 575p 1.25n)
vck1 ck_source1 0 pulse(0 {vdd} 0.8125n 50p 50p 575p 1.25n)
vck2 ck_source2 0 pulse(0 {vdd} 1.125n 50p 50p 575p 1.25n)
vck3 ck_source3 0 pulse(0 {vdd} 1.4375n 50p 50p 575p 1.25n)
rck0 ck_source0 ck0 100
rck1 ck_source1 ck90 100
rck2 ck_source2 ck180 100
rck3 ck_source3 ck270 100
vrst rst_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rrst rst_source rst 100

xlane
+ pd iref ck0 ck90 ck180 ck270 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 rst d0 d1 d2 d3 d4 d5 d6 d7 d8
+ d9 d10 d11 d12 d13 d14 d15 mon0 mon1 mon2 mon3 ck200
+ ck100 supply 0
+ rx_lane
.option klu method=gear bypass=1 gminsteps=0

.control
set num_threads=1
tran 2p 6n 0 20p
let half = v(supply)[0] / 2

* third rising edge of each phase, bench 50 % point to the clock pin
meas tran delay0 trig v(ck_source0) val=$&half rise=3 targ v(xlane.clk0) val=$&half rise=3
meas tran delay1 trig v(ck_source1) val=$&half rise=3 targ v(xlane.clk1) val=$&half rise=3
meas tran delay2 trig v(ck_source2) val=$&half rise=3 targ v(xlane.clk2) val=$&half rise=3
meas tran delay3 trig v(ck_source3) val=$&half rise=3 targ v(xlane.clk3) val=$&half rise=3
meas tran fall0 trig v(ck_source0) val=$&half fall=3 targ v(xlane.clk0) val=$&half fall=3
meas tran fall1 trig v(ck_source1) val=$&half fall=3 targ v(xlane.clk1) val=$&half fall=3
meas tran fall2 trig v(ck_source2) val=$&half fall=3 targ v(xlane.clk2) val=$&half fall=3
meas tran fall3 trig v(ck_source3) val=$&half fall=3 targ v(xlane.clk3) val=$&half fall=3
let rising = vector(4)
let rising[0] = delay0
let rising[1] = delay1
let rising[2] = delay2
let rising[3] = delay3
let falling = vector(4)
let falling[0] = fall0
let falling[1] = fall1
let falling[2] = fall2
let falling[3] = fall3
let delay_ps = vecmax(rising) * 1e12
let spread_ps = (vecmax(rising) - vecmin(rising)) * 1e12
let fall_spread_ps = (vecmax(falling) - vecmin(falling)) * 1e12
echo "clock_delay_ps = $&delay_ps"
echo "clock_spread_ps = $&spread_ps"
echo "clock_fall_spread_ps = $&fall_spread_ps"
.endc
.end
