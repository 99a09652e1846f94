sampler decision, offset, trim range, aperture and xor delay

.param vcm={vdd/2}
.param period=1.25n edge=50p
.param vid=0 step=0 tstep=10n alternate=0
.param tmag=0 tsgn=0
.csparam vhalf={vdd/2}
.options noinit

vgnd vss 0 0
vsupply vdds 0 {vdd}
vsupplyx vddx 0 {vdd}

* clock through 100 ohm, first rising edge at 0.625 ns
vclk ck 0 pulse(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
rclk ck clk 100

* differential input around vcm
vinp ip 0 {vcm+vid/2}
vinn in 0 {vcm-vid/2}

* step from -step/2 to +step/2 centred at tstep
vstepp ip1 ip pwl(0 {-step/4} {tstep-5p} {-step/4} {tstep+5p} {step/4})
vstepn in1 in pwl(0 {step/4} {tstep-5p} {step/4} {tstep+5p} {-step/4})

* +-alternate, changing sign at each falling clock edge
valtp ip2 ip1 pulse({-alternate/2} {alternate/2} {period-10p} 20p 20p {period-20p} {2*period})
valtn in2 in1 pulse({alternate/2} {-alternate/2} {period-10p} 20p 20p {period-20p} {2*period})

rinp ip2 inp 100
rinn in2 inn 100
vthp thp 0 {vcm}
vthn thn 0 {vcm}

vt0 t0 0 {vdd*tmag}
vt1 t1 0 {vdd*tmag}
vt2 t2 0 {vdd*tmag}
vt3 t3 0 {vdd*tmag}
vts ts 0 {vdd*tsgn}

xdut inp inn thp thn clk q qb t0 t1 t2 t3 ts vdds vss sampler

* b low, so y follows q
vb b 0 0
vbb bb 0 {vdd}
xxor q qb b bb y yb vddx vss xor
cflop y vss 3f   ; flop input estimate
cflopb yb vss 3f   ; flop input estimate

.control
set num_threads=1
set half = "$&vhalf"

* trip point at trim 0, then at full magnitude with ts=0 and ts=1
* Every run holds the input for three clock cycles and reads q at the end of the
* third period, so a slow decision still counts and the first one, made from the
* unset latch, does not.
foreach trim 0 1 2
  let mag = $trim gt 0
  let sgn = $trim gt 1
  alterparam tmag = $&mag
  alterparam tsgn = $&sgn
  set low = -0.15
  set high = 0.15
  repeat 13
    let mid = ($low + $high)/2
    alterparam vid = $&mid
    reset
    tran 2p 4.3n 0 2p
    let decision = v(q)[length(v(q))-1]
    if decision > $half
      set high = "$&mid"
    else
      set low = "$&mid"
    end
    destroy all
  end
  let trip = 500*($low + $high)
  if $trim = 0
    set offset = "$&trip"
  end
  if $trim = 1
    set trimpos = "$&trip"
  end
  if $trim = 2
    set trimneg = "$&trip"
  end
end
echo "sampler_offset_mv = $offset"
echo "trim_pos_mv = $trimpos"
echo "trim_neg_mv = $trimneg"

* aperture
* A 10 mV step centred on the trip point is placed at tstep near the third rising
* edge. If the step comes before the sampling instant the third decision is 1, so
* the bisection moves early forward, otherwise it moves late back.
alterparam tmag = 0
alterparam tsgn = 0
let centre = $offset/1000
alterparam vid = $&centre
alterparam step = 0.01
set early = 2.9n
set late = 3.4n
repeat 12
  let mid = ($early + $late)/2
  alterparam tstep = $&mid
  reset
  tran 2p 4.3n 0 2p
  let decision = v(q)[length(v(q))-1]
  if decision > $half
    set early = "$&mid"
  else
    set late = "$&mid"
  end
  destroy all
end
reset
tran 2p 4.3n 0 2p
meas tran tclock when v(clk)=$half rise=3
let aperture = 1e12*(($early + $late)/2 - tclock)
echo "sampler_aperture_ps = $&aperture"
destroy all

* clock to q, xor delay and supply current
* The input alternates by +-10 mV, so q toggles after every rising edge. The fourth
* edge sets q and the fifth clears it.
alterparam vid = $&centre
alterparam step = 0
alterparam alternate = 0.01
reset
tran 1p 6.5n 0 1p
meas tran tclock4 when v(clk)=$half rise=4
meas tran tclock5 when v(clk)=$half rise=5
meas tran tqrise when v(q)=$half rise=1 td=4.3n
meas tran tqfall when v(q)=$half fall=1 td=5.55n
meas tran tyrise when v(y)=$half rise=1 td=4.3n
meas tran tyfall when v(y)=$half fall=1 td=5.55n
meas tran isupply avg i(vsupply) from=1.25n to=6.25n
let tcq = 1e12*(tqrise - tclock4)
let tcqfall = 1e12*(tqfall - tclock5)
if tcqfall > tcq
  let tcq = tcqfall
end
let tpd = 1e12*(tyrise - tqrise)
let tpdfall = 1e12*(tyfall - tqfall)
if tpdfall > tpd
  let tpd = tpdfall
end
let iavg = -1e6*isupply
echo "sampler_tcq_ps = $&tcq"
echo "sampler_iavg_ua = $&iavg"
echo "xor_tpd_ps = $&tpd"
.endc

.end
