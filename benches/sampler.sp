sinduo sampler offset, raw and after the training's trim search against the threshold DACs at code 0

.param vcm=0.86
.param period=1.25n edge=50p

* The threshold DACs are not placed here. With their 600 devices every decision took about
* 19 times as long, so benches/sampler.py takes their operating point at code 0 from
* benches/sampler_tdac.sp and sets th_hp, th_hn, th_lp and th_ln to it.

.csparam vhalf={vdd/2}
.csparam vhigh={vdd}
.csparam vcommon={vcm}
.csparam highp={th_hp}
.csparam highn={th_hn}
.csparam lowp={th_lp}
.csparam lown={th_ln}
.options noinit

vgnd vss 0 0
vsupply supply 0 {vdd}
vsupplyx supplyx 0 {vdd}

* clock through 100 ohm
* The first rising edge comes at 0.1 ns because the operating point is already precharged.
vclk ck 0 pulse(0 {vdd} 0.1n {edge} {edge} {period/2-edge} {period})
rclk ck clk 100

* input and threshold pairs
vinp ip 0 {vcm}
vinn in 0 {vcm}
rinp ip inp 100
rinn in inn 100
vthp tp 0 {vcm}
vthn tn 0 {vcm}
rthp tp thp 100
rthn tn thn 100

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vts ts 0 0

xdut inp inn thp thn clk q qb t0 t1 t2 t3 ts supply vss sampler

* b low, so y follows q
vb b 0 0
vbb bb 0 {vdd}
xxor q qb b bb y yb supplyx vss xor
cflop y vss 3f   ; flop input estimate
cflopb yb vss 3f   ; flop input estimate

.control
set num_threads=1
set half = "$&vhalf"
set common = "$&vcommon"

* Each decision is one transient through the first rising edge, with q read 0.6 ns
* after it. The second and third decisions at the same input trip up to 0.2 mV away
* from the first, which is accepted because a cycle more would nearly double the run.
* Input and trim are both moved with alter, so the circuit is never reset.

* Placement 0 is the raw offset at trim 0 against a zero threshold. Placements 1 and 2
* take the thresholds of a high and of a low sampler in the lane, with both DACs at code 0,
* and run the training's search for the lowest of trim levels 0 to 30 at or below half ones
* at zero input. A search is stuck when the decisions at codes 15 and -15 agree, because
* training then ends at a trim end with the trip point still on the wrong side.
let stuck = 0
foreach placement 0 1 2

  * threshold pair
  let pairp = vcommon
  let pairn = vcommon
  if $placement = 1
    let pairp = highp
    let pairn = highn
  end
  if $placement = 2
    let pairp = lowp
    let pairn = lown
  end
  alter vthp dc = $&pairp
  alter vthn dc = $&pairn

  * stage 0 searches, 1 and 2 decide at the ends, 3 measures the trip point
  let low = 0
  let high = 30
  let chosen = 15
  let wide = 1
  let stage = 0
  if $placement = 0
    let stage = 3
  end
  while stage lt 4

    let level = chosen
    if stage eq 0
      let level = floor((low + high)/2)
    end
    if stage eq 1
      let level = 30
    end
    if stage eq 2
      let level = 0
    end

    * trim code, level 15 is code 0 and positive codes (sign bit 0) raise the trip point
    let code = level - 15
    let magnitude = abs(code)
    let bit3 = magnitude ge 8
    let bit2 = (magnitude - 8*bit3) ge 4
    let bit1 = (magnitude - 8*bit3 - 4*bit2) ge 2
    let bit0 = magnitude - 8*bit3 - 4*bit2 - 2*bit1
    let level0 = bit0*vhigh
    let level1 = bit1*vhigh
    let level2 = bit2*vhigh
    let level3 = bit3*vhigh
    let levelsign = (code lt 0)*vhigh
    alter vt0 dc = $&level0
    alter vt1 dc = $&level1
    alter vt2 dc = $&level2
    alter vt3 dc = $&level3
    alter vts dc = $&levelsign

    * one decision at zero input, or a bisection to 0.1 mV
    * A search that is not stuck leaves the trip point within a trim step of zero. A stuck
    * one may leave it far out, so it gets the +-102.4 mV window of the raw offset.
    let bottom = -0.0001
    let top = 0.0001
    let steps = 1
    if stage eq 3
      let bottom = -0.0256
      let top = 0.0256
      let steps = 9
      if wide
        let bottom = -0.1024
        let top = 0.1024
        let steps = 11
      end
    end
    while steps > 0
      let steps = steps - 1
      let middle = (bottom + top)/2
      let inputp = $common + middle/2
      let inputn = $common - middle/2
      alter vinp dc = $&inputp
      alter vinn dc = $&inputn
      tran 10p 0.7n
      let decision = v(q)[length(v(q))-1]
      set state = "$&decision"
      destroy all
      if $state > $half
        let top = middle
      else
        let bottom = middle
      end
    end
    let trip = 500*(bottom + top)
    let ones = $state gt $half

    * more than half ones at zero input puts the trip point below zero and asks for a higher level
    if stage eq 3
      let stage = 4
    end
    if stage eq 2
      let lowest = ones
      let wide = lowest eq highest
      let stage = 3
    end
    if stage eq 1
      let highest = ones
      let stage = 2
    end
    if stage eq 0
      if ones
        let low = level + 1
      else
        let high = level
      end
      if low eq high
        let chosen = low
        let stage = 1
      end
    end
  end

  if $placement = 0
    let raw = trip
  end
  if $placement = 1
    let residualhigh = trip
    let codehigh = chosen - 15
    let stuck = stuck + wide
  end
  if $placement = 2
    let residuallow = trip
    let codelow = chosen - 15
    let stuck = stuck + wide
  end
end

let offset = abs(residualhigh)
if abs(residuallow) gt offset
  let offset = abs(residuallow)
end
echo "offset_raw_mv = $&raw"
echo "offset_mv = $&offset"
echo "trim_search_end = $&stuck"
echo "residual_high_mv = $&residualhigh"
echo "trim_code_high = $&codehigh"
echo "residual_low_mv = $&residuallow"
echo "trim_code_low = $&codelow"
.endc

.end
