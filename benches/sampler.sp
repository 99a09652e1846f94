sinduo sampler offset before and after the trim search, one mismatch sample

.param vcm=0.86
.param period=1.25n edge=50p
.param trim0=0 trim1=0 trim2=0 trim3=0 trimsign=0
.csparam vhalf={vdd/2}
.csparam vcommon={vcm}
.options noinit

vgnd vss 0 0
vsupply supply 0 {vdd}
vsupplyx supplyx 0 {vdd}

* clock through 100 ohm
* The first rising edge comes at 0.1 ns because the operating point is already precharged.
vclk ck 0 pulse(0 {vdd} 0.1n {edge} {edge} {period/2-edge} {period})
rclk ck clk 100

* input and threshold pairs at the front end output common mode
vinp ip 0 {vcm}
vinn in 0 {vcm}
rinp ip inp 100
rinn in inn 100
vthp tp 0 {vcm}
vthn tn 0 {vcm}
rthp tp thp 100
rthn tn thn 100

vt0 t0 0 {vdd*trim0}
vt1 t1 0 {vdd*trim1}
vt2 t2 0 {vdd*trim2}
vt3 t3 0 {vdd*trim3}
vts ts 0 {vdd*trimsign}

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
* The input is moved with alter, which needs no reset, and the trim with alterparam.

* Pass 0 is at trim 0. Passes 1 to 5 search the signed code from -15 to 15 for the
* trip point at zero input, and passes 6 and 7 measure the two codes that bracket it.
let below = -16
let above = 16
foreach pass 0 1 2 3 4 5 6 7

  * trim code, positive codes (sign bit 0) raise the trip point
  let code = 0
  let search = ($pass gt 0) and ($pass lt 6)
  if search
    let code = (below + above)/2
  end
  if $pass > 5
    let bracket = below
    if bracket < -15
      let bracket = -15
    end
    if bracket > 14
      let bracket = 14
    end
    let code = bracket + $pass - 6
  end
  let sign = code lt 0
  let magnitude = abs(code)
  let bit3 = magnitude ge 8
  let bit2 = (magnitude - 8*bit3) ge 4
  let bit1 = (magnitude - 8*bit3 - 4*bit2) ge 2
  let bit0 = magnitude - 8*bit3 - 4*bit2 - 2*bit1
  alterparam trim0 = $&bit0
  alterparam trim1 = $&bit1
  alterparam trim2 = $&bit2
  alterparam trim3 = $&bit3
  alterparam trimsign = $&sign
  reset

  * bisection with a 0.1 mV final interval, a search pass is one decision at zero input
  * The trimmed passes cover +-25.6 mV, so a residual beyond that reads as 25.55 mV.
  let low = -0.1024
  let high = 0.1024
  let steps = 11
  if $pass > 0
    let low = -0.0256
    let high = 0.0256
    let steps = 9
  end
  if search
    let steps = 1
  end
  while steps > 0
    let steps = steps - 1
    let middle = (low + high)/2
    let inputp = $common + middle/2
    let inputn = $common - middle/2
    alter vinp dc = $&inputp
    alter vinn dc = $&inputn
    tran 10p 0.7n
    let decision = v(q)[length(v(q))-1]
    set state = "$&decision"
    destroy all
    if $state > $half
      let high = middle
    else
      let low = middle
    end
  end
  let trip = 500*(low + high)

  if search
    if $state > $half
      let below = code
    else
      let above = code
    end
  end
  if $pass = 0
    let raw = trip
  end
  if $pass = 6
    let first = trip
    let firstcode = code
  end
  if $pass = 7
    let second = trip
    let secondcode = code
  end
end

* best neighbour
let residual = second
let chosen = secondcode
if abs(first) < abs(second)
  let residual = first
  let chosen = firstcode
end
let offset = abs(residual)
echo "offset_raw_mv = $&raw"
echo "offset_mv = $&offset"
echo "residual_mv = $&residual"
echo "trim_code = $&chosen"
.endc

.end
