sinduo threshold DAC, 32 to 31 steps with the code bits 1 ns apart in either order

vsupply supply 0 {vdd}
iiref 0 iref dc 10u
xbias iref vbp_vga vbp_idac vbp supply 0 bias

* ck100 through 100 ohm, rising at 5 ns and every 10 ns after
vck ck_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rck ck_source ck100 100
cw_ck ck100 0 5f          ; wire estimate

* code lines through 1 kohm, launched 0.5 ns and 1.5 ns after a ck100 rising edge
* bit 5 leads in the steps at 25 and 45 ns, bits 0 to 4 lead at 65 and 85 ns
v5 b5_source 0 pwl(0 0 5.5n 0 5.55n {vdd} 25.5n {vdd} 25.55n 0 45.5n 0 45.55n {vdd} 66.5n {vdd} 66.55n 0 86.5n 0 86.55n {vdd})
vlow low_source 0 pwl(0 0 26.5n 0 26.55n {vdd} 46.5n {vdd} 46.55n 0 65.5n 0 65.55n {vdd} 85.5n {vdd} 85.55n 0)
r5 b5_source d5 1k
r0 low_source d0 1k
r1 low_source d1 1k
r2 low_source d2 1k
r3 low_source d3 1k
r4 low_source d4 1k
xdac thp thn d0 d1 d2 d3 d4 d5 0 0 ck100 vbp supply 0 tdac

* the four high samplers resting in precharge, inputs at the front end common mode
vcm cm 0 dc 0.86
xs0 cm cm thp thn 0 q0 qb0 0 0 0 0 0 supply 0 sampler
xs1 cm cm thp thn 0 q1 qb1 0 0 0 0 0 supply 0 sampler
xs2 cm cm thp thn 0 q2 qb2 0 0 0 0 0 supply 0 sampler
xs3 cm cm thp thn 0 q3 qb3 0 0 0 0 0 supply 0 sampler
cw_thp thp 0 10f          ; wire estimate
cw_thn thn 0 10f          ; wire estimate

.control
set num_threads=1
tran 10p 105n 0 50p
let threshold = (v(thp) - v(thn)) * 1000

* settled levels before each launch
meas tran zero find threshold at=4.9n
meas tran level1 find threshold at=24.9n
meas tran level2 find threshold at=44.9n
meas tran level3 find threshold at=64.9n
meas tran level4 find threshold at=84.9n
meas tran level5 find threshold at=104.9n

* extremes over each step
meas tran top1 max threshold from=25n to=44.9n
meas tran top2 max threshold from=45n to=64.9n
meas tran top3 max threshold from=65n to=84.9n
meas tran top4 max threshold from=85n to=104.9n
meas tran bottom1 min threshold from=25n to=44.9n
meas tran bottom2 min threshold from=45n to=64.9n
meas tran bottom3 min threshold from=65n to=84.9n
meas tran bottom4 min threshold from=85n to=104.9n

* excursion beyond the span of the old and new level
let levels = vector(5)
let levels[0] = level1
let levels[1] = level2
let levels[2] = level3
let levels[3] = level4
let levels[4] = level5
let tops = vector(4)
let tops[0] = top1
let tops[1] = top2
let tops[2] = top3
let tops[3] = top4
let bottoms = vector(4)
let bottoms[0] = bottom1
let bottoms[1] = bottom2
let bottoms[2] = bottom3
let bottoms[3] = bottom4
let excursions = vector(8)
let steps = vector(4)
foreach k 0 1 2 3
  let old = levels[$k]
  let new = levels[$k + 1]
  let span_top = (old + new + abs(old - new)) / 2
  let span_bottom = (old + new - abs(old - new)) / 2
  let above = tops[$k] - span_top
  let below = span_bottom - bottoms[$k]
  let excursions[2 * $k] = (above + abs(above)) / 2
  let excursions[2 * $k + 1] = (below + abs(below)) / 2
  let steps[$k] = abs(old - new)
end

* lsb from code 0 to code 32
let lsb = ((level1 + level3 + level5) / 3 - zero) / 32
let step = mean(steps)
let glitch = vecmax(excursions)
let glitch_lsb = glitch / lsb
echo "tdac_step_mv = $&step"
echo "tdac_glitch_mv = $&glitch"
echo "tdac_glitch_lsb = $&glitch_lsb"
.endc
.end
