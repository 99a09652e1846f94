front end bandwidth at one code over temperature and the supply step

* supplies, each front end on its own source
vtia vdd_tia 0 {vdd}
vafe vdd 0 {vdd}
iref vdd iref 10u

* tia alone, loaded as in tia_peaking
iph1 0 pd1 dc 0 ac 1
cpd1 pd1 0 120f
lbond1 pd1 in1 250p
cin1 in1 0 155f
xtia1 in1 out1 b0 b1 b2 vdd_tia 0 tia
cs2d1 out1 0 62f   ; s2d and vga input, ac at 0.5 to 1.5 GHz at tt

* whole front end from the photocurrent to the loaded vga output, 24.4 uA average current,
* which follows the idac's sink at each condition as the dc loop holds it in operation
iph2 0 pd2 dc 24.4u ac 1
cpd2 pd2 0 120f
lbond2 pd2 in2 250p
xbias iref vbp_vga vbp_idac vbp_tdac vdd 0 bias
xpad in2 vdd 0 pad
xidac sink vdd 0 0 vdd vdd vdd 0 vbp_idac vdd 0 idac
vsink in2 sink 0
xtia2 in2 out2 b0 b1 b2 vdd 0 tia
xs2d out2 s2d_n vdd 0 s2d
xvga out2 s2d_n afe_p afe_n vdd 0 0 vbp_vga vdd 0 vga
cw_tia out2 0 4f           ; wire estimate
cw_s2dn s2d_n 0 4f         ; wire estimate
cw_afep afe_p 0 65f        ; wire estimate and nine sampler inputs
cw_afen afe_n 0 65f        ; wire estimate and nine sampler inputs

* bw 3 and vga 1, the codes trained at tt
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 0


.option gminsteps=0

.control
set num_threads=1

op
* the supply steps toward 1.80 V, and at tt down to 1.71 V
let vnom = $&v(vdd)
let vstep = vnom + 0.09
if vnom gt 1.75
  let vstep = vnom - 0.09
end
set vnom = "$&vnom"
set vstep = "$&vstep"

setplot const
let tia_ref = 0
let afe_ref = 0
let tia_worst = 0
let afe_worst = 0
foreach celsius 27 -40 125
  foreach supply $vnom $vstep
    option temp=$celsius
    alter vtia dc = $supply
    alter vafe dc = $supply
    alter vb0 dc = $supply
    alter vb1 dc = $supply
    op
    let balance = i(vsink)
    alter iph2 dc = $&balance
    op
    set vcn = "$&v(xtia1.vcn)"
    ac dec 40 1e6 2e10
    let ztia = abs(v(out1))
    let zafe = abs(v(afe_p) - v(afe_n))
    let tia3 = ztia[0] / sqrt(2)
    let afe3 = zafe[0] / sqrt(2)
    meas ac tia_f3 when ztia=tia3 fall=1
    meas ac afe_f3 when zafe=afe3 fall=1
    set tia_bw = "$&tia_f3"
    set afe_bw = "$&afe_f3"
    setplot const
    let tia_bw = $tia_bw / 1e9
    let afe_bw = $afe_bw / 1e9
    if tia_ref eq 0
      let tia_ref = tia_bw
      let afe_ref = afe_bw
    end
    let tia_change = 100 * (tia_bw / tia_ref - 1)
    let afe_change = 100 * (afe_bw / afe_ref - 1)
    if abs(tia_change) gt tia_worst
      let tia_worst = abs(tia_change)
    end
    if abs(afe_change) gt afe_worst
      let afe_worst = abs(afe_change)
    end
    echo "tia at $celsius C and $supply V: $&tia_bw GHz, vcn $vcn V"
    echo "afe at $celsius C and $supply V: $&afe_bw GHz"
  end
end

echo "tia_drift_pct = $&tia_worst"
echo "afe_drift_pct = $&afe_worst"
.endc

.end
