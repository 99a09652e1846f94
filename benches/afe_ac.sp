sinduo afe_ac: s2d and vga small-signal response into nine sampler loads

vsup vdd 0 {vdd}
vgnd vss 0 0
vs2d vdd_s2d 0 {vdd}
vvga vdd_vga 0 {vdd}
iiref 0 iref dc 10u

xbias iref vbp_vga vbp_idac vbp_tdac vdd vss bias

* tia output stand-in, about the tia's output impedance at 1 to 2 GHz
vin src 0 dc {vdd/2} ac 1
rtia src in 500

xs2d in s2d_n vdd_s2d vss s2d
xvga in s2d_n afe_p afe_n g0 g1 mute vbp_vga vdd_vga vss vga
vg0 g0 0 0
vg1 g1 0 0
vmute mute 0 0

* loads
cw_tia in vss 4f            ; wire estimate
cw_s2dn s2d_n vss 4f        ; wire estimate
cw_afep afe_p vss 20f       ; wire estimate
cw_afen afe_n vss 20f       ; wire estimate
csamp_p afe_p vss 45f       ; nine sampler inputs, 5 fF each, estimate
csamp_n afe_n vss 45f       ; nine sampler inputs, 5 fF each, estimate

.control
set num_threads=1
op
set vhigh = $&v(vdd)

set gain_error = 0
set bw_low = 100
set peaking_high = 0
set headroom_low = 10
set cmrr_low = 1000
foreach celsius -40 27 125
  option temp=$celsius
  set tag = room
  if $celsius < 0
    set tag = cold
  end
  if $celsius > 100
    set tag = hot
  end
  alter vg0 dc = 0
  alter vg1 dc = 0

  * the dc step sets the input where outp equals outn, so null it the same way, in two passes
  op
  let vnull = (v(in) + v(s2d_n)) / 2
  alter vin dc = $&vnull
  op
  let vnull = (v(in) + v(s2d_n)) / 2
  alter vin dc = $&vnull
  op
  let vga_cm = (v(afe_p) + v(afe_n)) / 2
  let s2d_idd = -i(vs2d) * 1000
  let vga_idd = -i(vvga) * 1000
  let vdsat = abs(@m.xvga.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let headroom = v(vdd) - v(xvga.src) - vdsat
  echo "vga_cm_v_$tag = $&vga_cm"
  echo "s2d_idd_ma_$tag = $&s2d_idd"
  echo "vga_idd_ma_$tag = $&vga_idd"
  echo "tail_headroom_v_$tag = $&headroom"
  if headroom < $headroom_low
    set headroom_low = "$&headroom"
  end

  foreach code 0 1 2 3
    let b0 = $code % 2 * $vhigh
    let b1 = floor($code / 2) * $vhigh
    alter vg0 dc = $&b0
    alter vg1 dc = $&b1
    ac dec 40 1e7 3e10
    let dif = db(v(afe_p) - v(afe_n))
    let com = db((v(afe_p) + v(afe_n)) / 2)
    meas ac gain find dif at=1e7
    meas ac common find com at=1e7
    let edge = gain - 3
    meas ac bw when dif=edge fall=1
    meas ac peak max dif
    let bw_ghz = bw / 1e9
    let peaking = peak - gain
    let cmrr = gain - common
    * nominal gains of the codes at tt and 27 C: 0.82, 5.33, 9.34 and 13.12 dB
    let nominal = 0.82 + 4.51 * ($code ge 1) + 4.01 * ($code ge 2) + 3.78 * ($code ge 3)
    let error = abs(gain - nominal)
    echo "afe_gain_db_{$code}_$tag = $&gain"
    echo "afe_bw_ghz_{$code}_$tag = $&bw_ghz"
    echo "afe_peaking_db_{$code}_$tag = $&peaking"
    echo "afe_cmrr_db_{$code}_$tag = $&cmrr"
    if error > $gain_error
      set gain_error = "$&error"
    end
    if bw_ghz < $bw_low
      set bw_low = "$&bw_ghz"
    end
    if peaking > $peaking_high
      set peaking_high = "$&peaking"
    end
    if cmrr < $cmrr_low
      set cmrr_low = "$&cmrr"
    end
    destroy all
  end
end

echo "vga_gain_error_db = $gain_error"
echo "vga_bw_ghz = $bw_low"
echo "vga_peaking_db = $peaking_high"
echo "vga_tail_headroom_v = $headroom_low"
echo "vga_cmrr_db = $cmrr_low"

* mute with 100 mV at the input
option temp=27
alter vg0 dc = $vhigh
alter vg1 dc = $vhigh
alter vmute dc = $vhigh
op
let voffset = v(in) + 0.1
alter vin dc = $&voffset
op
let mute_diff = (v(afe_p) - v(afe_n)) * 1000
let mute_cm = (v(afe_p) + v(afe_n)) / 2
echo "vga_mute_diff_mv = $&mute_diff"
echo "vga_mute_cm_v = $&mute_cm"
.endc
.end
