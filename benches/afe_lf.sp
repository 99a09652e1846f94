front end dc at the vga input and low-frequency flatness, with the real bias and idac

vafe vdd 0 {vdd}
iref vdd iref 10u

* photocurrent of 24.4 uA average, set to the idac's sink at each temperature as the dc loop holds it
iph 0 pd dc 24.4u ac 1
cpd pd 0 120f
lbond pd in 250p
xbias iref vbp_vga vbp_idac vbp_tdac vdd 0 bias
xpad in vdd 0 pad
xidac sink vdd 0 0 vdd vdd vdd 0 vbp_idac vdd 0 idac
vsink in sink 0
xtia in out b0 b1 b2 vdd 0 tia
xs2d out s2d_n vdd 0 s2d
xvga out s2d_n afe_p afe_n vdd 0 0 vbp_vga vdd 0 vga
cw_tia out 0 4f            ; wire estimate
cw_s2dn s2d_n 0 4f         ; wire estimate
cw_afep afe_p 0 65f        ; wire estimate and nine sampler inputs
cw_afen afe_n 0 65f        ; wire estimate and nine sampler inputs

* bw 7, whose own roll-off takes the least at 100 MHz, and vga 1
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}

.option gminsteps=0

.control
set num_threads=1

set dc_worst = 0
set flat_worst = 0
foreach celsius -40 27 125
  option temp=$celsius
  set tag = room
  if $celsius < 0
    set tag = cold
  end
  if $celsius > 100
    set tag = hot
  end
  op
  let balance = i(vsink)
  alter iph dc = $&balance
  op
  let input_dc = (v(out) - v(s2d_n)) * 1000
  let input_dc_abs = abs(input_dc)
  echo "vga_input_dc_mv_$tag = $&input_dc"
  if input_dc_abs > $dc_worst
    set dc_worst = "$&input_dc_abs"
  end

  * flatness against the value at 1 kHz
  ac dec 10 1e3 1e8
  let z = db(abs(v(afe_p) - v(afe_n)))
  let flat = vecmax(abs(z - z[0]))
  echo "afe_flatness_db_$tag = $&flat"
  if flat > $flat_worst
    set flat_worst = "$&flat"
  end
  destroy all
end

echo "vga_input_dc_mv = $dc_worst"
echo "afe_flatness_db = $flat_worst"
.endc
.end
