sinduo afe_ac: s2d and vga small-signal response into nine sampler loads

vsup vdd 0 {vdd}
vgnd vss 0 0
vs2d vdd_s2d 0 {vdd}
vvga vdd_vga 0 {vdd}

* bias stand-in
ibn vdd vbn 10u
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp vss 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tia output stand-in
vin src 0 dc {vdd/2} ac 1
rtia src in 1k

xs2d in s2d_p s2d_n vdd_s2d vss s2d
xvga s2d_p s2d_n afe_p afe_n g0 g1 mute vbn vbp vdd_vga vss vga
vg0 g0 0 0
vg1 g1 0 0
vmute mute 0 0

* loads
cw_tia in vss 4f            ; wire estimate
cw_s2dp s2d_p vss 4f        ; wire estimate
cw_s2dn s2d_n vss 4f        ; wire estimate
cw_afep afe_p vss 20f       ; wire estimate
cw_afen afe_n vss 20f       ; wire estimate
csamp_p afe_p vss 45f       ; nine sampler inputs, 5 fF each, estimate
csamp_n afe_n vss 45f       ; nine sampler inputs, 5 fF each, estimate

.control
set num_threads=1

* the dc step sets the input where outp equals outn, so null it the same way
op
let vnull = (v(in) + v(s2d_n)) / 2
alter vin dc = $&vnull
op
let vnull = v(in) + (v(s2d_n) - v(s2d_p)) / 2
alter vin dc = $&vnull
set vnull = $&vnull
op
set vhigh = $&v(vdd)
let vga_cm = (v(afe_p) + v(afe_n)) / 2
let s2d_idd = -i(vs2d) * 1000
let vga_idd = -i(vvga) * 1000
echo "vga_cm_v = $&vga_cm"
echo "s2d_idd_ma = $&s2d_idd"
echo "vga_idd_ma = $&vga_idd"

foreach code 0 1 2 3
  let b0 = $code % 2 * $vhigh
  let b1 = floor($code / 2) * $vhigh
  alter vg0 dc = $&b0
  alter vg1 dc = $&b1
  ac dec 40 1e7 3e10
  let dif = db(v(afe_p) - v(afe_n))
  meas ac gain find dif at=1e7
  let edge = gain - 3
  meas ac bw when dif=edge fall=1
  let bw_ghz = bw / 1e9
  echo "afe_gain_db_$code = $&gain"
  echo "afe_bw_ghz_$code = $&bw_ghz"
  meas ac peak max dif
  let peaking = peak - gain
  echo "afe_peaking_db_$code = $&peaking"
end

* mute with 100 mV at the input
alter vg0 dc = $vhigh
alter vg1 dc = $vhigh
alter vmute dc = $vhigh
let voffset = $vnull + 0.1
alter vin dc = $&voffset
op
let mute_diff = (v(afe_p) - v(afe_n)) * 1000
let mute_cm = (v(afe_p) + v(afe_n)) / 2
echo "vga_mute_diff_mv = $&mute_diff"
echo "vga_mute_cm_v = $&mute_cm"
.endc
.end
