demux and divider, bit order and retiming from each divider state

.param tdata=450p
.options klu

* bench clock phases
vphase0 phase0 0 pulse(0 {vdd} 0.5n 50p 50p 575p 1.25n)
vphase1 phase1 0 pulse(0 {vdd} 0.8125n 50p 50p 575p 1.25n)
vphase2 phase2 0 pulse(0 {vdd} 1.125n 50p 50p 575p 1.25n)
vphase3 phase3 0 pulse(0 {vdd} 1.4375n 50p 50p 575p 1.25n)
rphase0 phase0 cin0 100
rphase1 phase1 cin1 100
rphase2 phase2 cin2 100
rphase3 phase3 cin3 100

* supplies
vdd_ck0 vdd_ck0 0 {vdd}
vdd_ck1 vdd_ck1 0 {vdd}
vdd_ck2 vdd_ck2 0 {vdd}
vdd_ck3 vdd_ck3 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdd_dm0 vdd_dm0 0 {vdd}
vdd_dm1 vdd_dm1 0 {vdd}
vdd_dm2 vdd_dm2 0 {vdd}
vdd_dm3 vdd_dm3 0 {vdd}
vdd_mon vdd_mon 0 {vdd}

* clock buffers
xclk0 cin0 ck0 vdd_ck0 0 clkbuf
xclk1 cin1 ck90 vdd_ck1 0 clkbuf
xclk2 cin2 ck180 vdd_ck2 0 clkbuf
xclk3 cin3 ck270 vdd_ck3 0 clkbuf

* reset, replaced by each run
vrst rst_source 0 pwl(0 0 1n 0)
rrst rst_source rst 1k

* sampler and xor outputs, prbs7 split over the phases
* each bit changes tdata after its bench edge, which stands for the buffer delay plus the sampler and xor
vdata0 data0 0 pwl(0 0 {0.5n+tdata} 0 {0.55n+tdata} {vdd} {3n+tdata} {vdd} {3.05n+tdata} 0 {6.75n+tdata} 0
+ {6.8n+tdata} {vdd} {8n+tdata} {vdd} {8.05n+tdata} 0 {10.5n+tdata} 0 {10.55n+tdata} {vdd}
+ {11.75n+tdata} {vdd} {11.8n+tdata} 0 {14.25n+tdata} 0 {14.3n+tdata} {vdd} {16.75n+tdata} {vdd}
+ {16.8n+tdata} 0 {18n+tdata} 0 {18.05n+tdata} {vdd} {20.5n+tdata} {vdd} {20.55n+tdata} 0 {21.75n+tdata} 0
+ {21.8n+tdata} {vdd} {23n+tdata} {vdd} {23.05n+tdata} 0 {24.25n+tdata} 0 {24.3n+tdata} {vdd}
+ {26.75n+tdata} {vdd} {26.8n+tdata} 0 {28n+tdata} 0 {28.05n+tdata} {vdd} {33n+tdata} {vdd} {33.05n+tdata} 0
+ {34.25n+tdata} 0 {34.3n+tdata} {vdd} {36.75n+tdata} {vdd} {36.8n+tdata} 0)
vdata1 data1 0 pwl(0 0 {0.8125n+tdata} 0 {0.8625n+tdata} {vdd} {3.3125n+tdata} {vdd} {3.3625n+tdata} 0
+ {4.5625n+tdata} 0 {4.6125n+tdata} {vdd} {5.8125n+tdata} {vdd} {5.8625n+tdata} 0 {8.3125n+tdata} 0
+ {8.3625n+tdata} {vdd} {9.5625n+tdata} {vdd} {9.6125n+tdata} 0 {10.8125n+tdata} 0 {10.8625n+tdata} {vdd}
+ {14.5625n+tdata} {vdd} {14.6125n+tdata} 0 {15.8125n+tdata} 0 {15.8625n+tdata} {vdd} {19.5625n+tdata} {vdd}
+ {19.6125n+tdata} 0 {22.0625n+tdata} 0 {22.1125n+tdata} {vdd} {24.5625n+tdata} {vdd} {24.6125n+tdata} 0
+ {27.0625n+tdata} 0 {27.1125n+tdata} {vdd} {28.3125n+tdata} {vdd} {28.3625n+tdata} 0 {29.5625n+tdata} 0
+ {29.6125n+tdata} {vdd} {30.8125n+tdata} {vdd} {30.8625n+tdata} 0 {32.0625n+tdata} 0 {32.1125n+tdata} {vdd}
+ {33.3125n+tdata} {vdd} {33.3625n+tdata} 0 {34.5625n+tdata} 0 {34.6125n+tdata} {vdd})
vdata2 data2 0 pwl(0 0 {1.125n+tdata} 0 {1.175n+tdata} {vdd} {3.625n+tdata} {vdd} {3.675n+tdata} 0
+ {11.125n+tdata} 0 {11.175n+tdata} {vdd} {12.375n+tdata} {vdd} {12.425n+tdata} 0 {18.625n+tdata} 0
+ {18.675n+tdata} {vdd} {21.125n+tdata} {vdd} {21.175n+tdata} 0 {26.125n+tdata} 0 {26.175n+tdata} {vdd}
+ {27.375n+tdata} {vdd} {27.425n+tdata} 0 {28.625n+tdata} 0 {28.675n+tdata} {vdd} {29.875n+tdata} {vdd}
+ {29.925n+tdata} 0 {33.625n+tdata} 0 {33.675n+tdata} {vdd})
vdata3 data3 0 pwl(0 0 {1.4375n+tdata} 0 {1.4875n+tdata} {vdd} {2.6875n+tdata} {vdd} {2.7375n+tdata} 0
+ {6.4375n+tdata} 0 {6.4875n+tdata} {vdd} {7.6875n+tdata} {vdd} {7.7375n+tdata} 0 {8.9375n+tdata} 0
+ {8.9875n+tdata} {vdd} {11.4375n+tdata} {vdd} {11.4875n+tdata} 0 {13.9375n+tdata} 0 {13.9875n+tdata} {vdd}
+ {17.6875n+tdata} {vdd} {17.7375n+tdata} 0 {18.9375n+tdata} 0 {18.9875n+tdata} {vdd} {20.1875n+tdata} {vdd}
+ {20.2375n+tdata} 0 {21.4375n+tdata} 0 {21.4875n+tdata} {vdd} {22.6875n+tdata} {vdd} {22.7375n+tdata} 0
+ {25.1875n+tdata} 0 {25.2375n+tdata} {vdd} {31.4375n+tdata} {vdd} {31.4875n+tdata} 0 {32.6875n+tdata} 0
+ {32.7375n+tdata} {vdd} {33.9375n+tdata} {vdd} {33.9875n+tdata} 0)
rdata0 data0 din0 500
rdata1 data1 din1 500
rdata2 data2 din2 500
rdata3 data3 din3 500
rdata_mon data0 din_mon 500

* divider and the five slices of the lane
xdiv ck0 rst ck200 ck100 ld vdd_div 0 div
xdemux0 din0 ck0 ld ldo0 ck200 d0 d4 d8 d12 vdd_dm0 0 demux
xdemux1 din1 ck90 ldo0 ldo1 ck200 d1 d5 d9 d13 vdd_dm1 0 demux
xdemux2 din2 ck180 ldo1 ldo2 ck200 d2 d6 d10 d14 vdd_dm2 0 demux
xdemux3 din3 ck270 ldo2 ldo3 ck200 d3 d7 d11 d15 vdd_dm3 0 demux
xmonitor din_mon ck0 ld ldo_mon ck200 mon0 mon1 mon2 mon3 vdd_mon 0 demux

* dummy slice and divider on the other phases, clock pin charge at tt
cdummy1 ck90 0 59f
cdummy2 ck180 0 59f
cdummy3 ck270 0 59f

* sampler clock inputs, 4 fF each as an estimate
csamplers0 ck0 0 12f
csamplers1 ck90 0 12f
csamplers2 ck180 0 12f
csamplers3 ck270 0 12f

* logic inputs, estimates
cpin_ck200 ck200 0 10f
cpin_ck100 ck100 0 10f
cpin_d0 d0 0 10f
cpin_d1 d1 0 10f
cpin_d2 d2 0 10f
cpin_d3 d3 0 10f
cpin_d4 d4 0 10f
cpin_d5 d5 0 10f
cpin_d6 d6 0 10f
cpin_d7 d7 0 10f
cpin_d8 d8 0 10f
cpin_d9 d9 0 10f
cpin_d10 d10 0 10f
cpin_d11 d11 0 10f
cpin_d12 d12 0 10f
cpin_d13 d13 0 10f
cpin_d14 d14 0 10f
cpin_d15 d15 0 10f
cpin_mon0 mon0 0 10f
cpin_mon1 mon1 0 10f
cpin_mon2 mon2 0 10f
cpin_mon3 mon3 0 10f

.control
set num_threads=1
let supply = @vdd_div[dc]
set supply = "$&supply"
set errors = 0
set compared = 0
set setup = 1
set hold = 1
set out_early = 1
set out_late = 0
set skew_early = 1
set skew_late = -1

* the divider is in state (3 + run) mod 4 when the second reset pulse arrives
foreach run 0 1 2 3
  let assert = 4.85e-9 + 1.25e-9 * $run
  let asserted = assert + 50e-12
  alter @vrst[pwl] = [ 0 $supply 1.1e-9 $supply 1.15e-9 0 $&assert 0 $&asserted $supply 9.85e-9 $supply 9.9e-9 0 ]
  tran 25p 35.5n
  let half = $supply / 2
  compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0

* word order
  * rst is released before bench edge 8, so ck200 first rises after edge 11 and
  * the word read at its second rise starts with serial bit 24
  let word = 2
  while word <= 5
    meas tran tread when v(ck200)=$&half rise=$&word td=10.7n
    let bit = 0
    while bit < 16
      meas tran level find v(d$&bit) at=$&tread
      let index = (24 + 16 * (word - 2) + bit) % 127
      let wrong = (level gt half) ne bits[index]
      let total = $errors + wrong
      set errors = "$&total"
      let bit = bit + 1
    end
    let bit = 0
    while bit < 4
      meas tran level find v(mon$&bit) at=$&tread
      let index = (24 + 16 * (word - 2) + 4 * bit) % 127
      let wrong = (level gt half) ne bits[index]
      let total = $errors + wrong
      set errors = "$&total"
      let bit = bit + 1
    end
    let total = $compared + 20
    set compared = "$&total"
    let word = word + 1
  end

* retiming margin, from each nibble change to the nearest retiming edge
  let points = length(time)
  let later = time[1,points-1]
  foreach slice xdemux0 xdemux1 xdemux2 xdemux3 xmonitor
    foreach edge 1 2 3 4
      meas tran tclock when v({$slice}.ckr)=$&half rise=$edge td=13n
      foreach nibble n0 n1 n2 n3
        let high = v({$slice}.{$nibble}) gt half
        let change = abs(high[1,points-1] - high[0,points-2]) gt 0.5
        let before = change * (later gt tclock - 4e-9) * (later lt tclock)
        let after = change * (later gt tclock) * (later lt tclock + 4e-9)
        if vecmax(before) gt 0.5
          let margin = tclock - vecmax(later * before)
          if margin lt $setup
            set setup = "$&margin"
          end
        end
        if vecmax(after) gt 0.5
          let margin = vecmin(later * after + (1 - after)) - tclock
          if margin lt $hold
            set hold = "$&margin"
          end
        end
      end
    end
  end

* output delay to the logic, from a falling ck200 edge to each bit's change,
* interpolated between time points; bits that hold their value add nothing
  foreach slice d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 mon0 mon1 mon2 mon3
    let wave = v($slice)
    let high = wave gt half
    let change = abs(high[1,points-1] - high[0,points-2]) gt 0.5
    let step = wave[1,points-1] - wave[0,points-2] + (1 - change)
    let cross = time[0,points-2] + (half - wave[0,points-2]) * (later - time[0,points-2]) / step
    foreach edge 2 3 4 5
      meas tran tfall when v(ck200)=$&half fall=$edge td=10.7n
      let window = change * (cross gt tfall) * (cross lt tfall + 2.5e-9)
      if vecmax(window) gt 0.5
        let late = vecmax(cross * window) - tfall
        let early = vecmin(cross * window + 1 - window) - tfall
        if late gt $out_late
          set out_late = "$&late"
        end
        if early lt $out_early
          set out_early = "$&early"
        end
      end
    end
  end

* ck100 against the ck200 edge it rises with
  foreach edge 1 2
    meas tran trise100 when v(ck100)=$&half rise=$edge td=10.7n
    let from = trise100 - 1e-9
    meas tran trise200 when v(ck200)=$&half rise=1 td=$&from
    let skew = trise100 - trise200
    if skew gt $skew_late
      set skew_late = "$&skew"
    end
    if skew lt $skew_early
      set skew_early = "$&skew"
    end
  end

* clock path and supply currents, first run
  if $run eq 0
    let low = 0.1 * $supply
    let top = 0.9 * $supply
    meas tran delay0 trig v(cin0) val=$&half rise=17 targ v(ck0) val=$&half rise=17
    meas tran delay1 trig v(cin1) val=$&half rise=17 targ v(ck90) val=$&half rise=17
    meas tran delay2 trig v(cin2) val=$&half rise=17 targ v(ck180) val=$&half rise=17
    meas tran delay3 trig v(cin3) val=$&half rise=17 targ v(ck270) val=$&half rise=17
    meas tran rise0 trig v(ck0) val=$&low rise=1 td=20n targ v(ck0) val=$&top rise=1 td=20n
    meas tran fall0 trig v(ck0) val=$&top fall=1 td=20n targ v(ck0) val=$&low fall=1 td=20n
    meas tran iclk0 avg i(vdd_ck0) from=15n to=35n
    meas tran iclk1 avg i(vdd_ck1) from=15n to=35n
    meas tran iclk2 avg i(vdd_ck2) from=15n to=35n
    meas tran iclk3 avg i(vdd_ck3) from=15n to=35n
    meas tran idiv avg i(vdd_div) from=15n to=35n
    meas tran idm0 avg i(vdd_dm0) from=15n to=35n
    meas tran idm1 avg i(vdd_dm1) from=15n to=35n
    meas tran idm2 avg i(vdd_dm2) from=15n to=35n
    meas tran idm3 avg i(vdd_dm3) from=15n to=35n
    meas tran idmon avg i(vdd_mon) from=15n to=35n
    let delays = vector(4)
    let delays[0] = delay0
    let delays[1] = delay1
    let delays[2] = delay2
    let delays[3] = delay3
    let clock_delay = delay0 * 1e12
    let slews = vector(2)
    let slews[0] = rise0
    let slews[1] = fall0
    let clock_currents = vector(4)
    let clock_currents[0] = iclk0
    let clock_currents[1] = iclk1
    let clock_currents[2] = iclk2
    let clock_currents[3] = iclk3
    let slice_currents = vector(5)
    let slice_currents[0] = idm0
    let slice_currents[1] = idm1
    let slice_currents[2] = idm2
    let slice_currents[3] = idm3
    let slice_currents[4] = idmon
    let clock_slew = vecmax(slews) * 1e12
    let clock_spread = (vecmax(delays) - vecmin(delays)) * 1e12
    let clock_current = -vecmin(clock_currents) * 1e3
    let div_current = -idiv * 1e6
    let demux_current = -vecmin(slice_currents) * 1e6
    set clock_delay = "$&clock_delay"
    set clock_slew = "$&clock_slew"
    set clock_spread = "$&clock_spread"
    set clock_current = "$&clock_current"
    set div_current = "$&div_current"
    set demux_current = "$&demux_current"
  end
  destroy all
end

let setup_ps = $setup * 1e12
let hold_ps = $hold * 1e12
echo "demux_order_errors = $errors"
echo "demux_bits = $compared"
echo "demux_setup_ps = $&setup_ps"
echo "demux_hold_ps = $&hold_ps"
let out_early_ps = $out_early * 1e12
let out_late_ps = $out_late * 1e12
let skew_early_ps = $skew_early * 1e12
let skew_late_ps = $skew_late * 1e12
echo "demux_out_early_ps = $&out_early_ps"
echo "demux_out_late_ps = $&out_late_ps"
echo "ck100_skew_early_ps = $&skew_early_ps"
echo "ck100_skew_late_ps = $&skew_late_ps"
echo "clkbuf_delay_ps = $clock_delay"
echo "clkbuf_slew_ps = $clock_slew"
echo "clkbuf_spread_ps = $clock_spread"
echo "clkbuf_idd_ma = $clock_current"
echo "div_idd_ua = $div_current"
echo "demux_idd_ua = $demux_current"
.endc
.end
