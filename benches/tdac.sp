sinduo tdac: threshold dac transfer and common mode against the vga output

vsup vdd 0 {vdd}
vgnd vss 0 0

iiref 0 iref dc 10u
xbias iref vbp_vga vbp_idac vbp vdd vss bias

* front end from the tia output stand-in
vin src 0 {vdd/2}
rtia src in 1k
xs2d in s2d_n vdd vss s2d
xvga in s2d_n afe_p afe_n g0 g1 vss vbp_vga vdd vss vga
vg0 g0 0 0
vg1 g1 0 0
cw_afep afe_p vss 20f       ; wire estimate
cw_afen afe_n vss 20f       ; wire estimate
csamp_p afe_p vss 45f       ; nine sampler inputs, estimate
csamp_n afe_n vss 45f       ; nine sampler inputs, estimate

* high, low and monitor dacs on one code bus
* ck100 held low leaves the retiming latches transparent, so each operating point sees the code
xth th_hp th_hn d0 d1 d2 d3 d4 d5 d6 vss vss vbp vdd vss tdac
xtl th_lp th_ln d0 d1 d2 d3 d4 d5 d6 vdd vss vbp vdd vss tdac
xtm th_mp th_mn d0 d1 d2 d3 d4 d5 d6 vss vss vbp vdd vss tdac
cw_thhp th_hp vss 10f       ; wire estimate
cw_thhn th_hn vss 10f       ; wire estimate
cw_thlp th_lp vss 10f       ; wire estimate
cw_thln th_ln vss 10f       ; wire estimate
cw_thmp th_mp vss 5f        ; wire estimate
cw_thmn th_mn vss 5f        ; wire estimate
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0

.control
set num_threads=1
op
set vhigh = $&v(vdd)
let vnull = (v(in) + v(s2d_n)) / 2
alter vin dc = $&vnull
op
let vnull = (v(in) + v(s2d_n)) / 2
alter vin dc = $&vnull
set cm_error = 0
set vga_low = 10
set vga_high = 0

* every gain code against every dac code, transfers kept from the last gain code
foreach gain 0 1 2 3
  let b0 = $gain % 2 * $vhigh
  let b1 = floor($gain / 2) * $vhigh
  alter vg0 dc = $&b0
  alter vg1 dc = $&b1
  foreach code 0 1 37 64 127
    foreach bit 0 1 2 3 4 5 6
      let level = floor($code / 2^$bit) % 2 * $vhigh
      alter vd$bit dc = $&level
    end
    op
    let vga_cm = (v(afe_p) + v(afe_n)) / 2
    let errors = vector(3)
    let errors[0] = abs((v(th_hp) + v(th_hn)) / 2 - vga_cm)
    let errors[1] = abs((v(th_lp) + v(th_ln)) / 2 - vga_cm)
    let errors[2] = abs((v(th_mp) + v(th_mn)) / 2 - vga_cm)
    let worst = vecmax(errors)
    if worst > $cm_error
      set cm_error = $&worst
    end
    if vga_cm < $vga_low
      set vga_low = $&vga_cm
    end
    if vga_cm > $vga_high
      set vga_high = $&vga_cm
    end
    let high = v(th_hp) - v(th_hn)
    let low = v(th_lp) - v(th_ln)
    let mon = v(th_mp) - v(th_mn)
    set high_$code = $&high
    set low_$code = $&low
    set mon_$code = $&mon
  end
end

* endpoint fit over the measured codes
let codes = vector(5)
let codes[1] = 1
let codes[2] = 37
let codes[3] = 64
let codes[4] = 127
let high = vector(5)
let high[0] = $high_0
let high[1] = $high_1
let high[2] = $high_37
let high[3] = $high_64
let high[4] = $high_127
let low = vector(5)
let low[0] = $low_0
let low[1] = $low_1
let low[2] = $low_37
let low[3] = $low_64
let low[4] = $low_127
let mon = vector(5)
let mon[0] = $mon_0
let mon[1] = $mon_1
let mon[2] = $mon_37
let mon[3] = $mon_64
let mon[4] = $mon_127
let high_lsb = (high[4] - high[0]) / 127
let low_lsb = (low[4] - low[0]) / 127
let mon_lsb = (mon[4] - mon[0]) / 127
let inl = vector(3)
let inl[0] = vecmax(abs(high - high[0] - codes * high_lsb)) / abs(high_lsb)
let inl[1] = vecmax(abs(low - low[0] - codes * low_lsb)) / abs(low_lsb)
let inl[2] = vecmax(abs(mon - mon[0] - codes * mon_lsb)) / abs(mon_lsb)
let inl_lsb = vecmax(inl)
let lsb_mv = high_lsb * 1000
let low_lsb_mv = low_lsb * 1000
let offset_mv = high[0] * 1000
let cm_error_mv = $cm_error * 1000
let vga_cm_spread_mv = ($vga_high - $vga_low) * 1000
echo "tdac_lsb_mv = $&lsb_mv"
echo "tdac_low_lsb_mv = $&low_lsb_mv"
echo "tdac_inl_lsb = $&inl_lsb"
echo "tdac_offset_mv = $&offset_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "vga_cm_spread_mv = $&vga_cm_spread_mv"
.endc
.end
