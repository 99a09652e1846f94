tia ac response over the bandwidth code

* supplies, the tia on its own source for its current
vsup vdd 0 {vdd}
vtia vdd_tia 0 {vdd}
iref vdd iref 10u

* photodiode and bond wire, 24.4 uA average current into the pad
iph 0 pd dc 24.4u ac 1
cpd pd 0 120f
lbond pd in 250p

* cells
xbias iref vbp_vga vbp_idac vbp_tdac vdd 0 bias
xpad in vdd 0 pad
xidac in c0 c1 c2 c3 c4 c5 c6 vbp_idac vdd 0 idac
xtia in out b0 b1 b2 vdd_tia 0 tia
cs2d out 0 62f   ; s2d and vga input, ac at 0.5 to 1.5 GHz at tt

* idac code 57 sinks 28.5 uA against its 4 uA source
vc0 c0 0 {vdd}
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 {vdd}
vc6 c6 0 0

* bandwidth code, set in the loop
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

.option gminsteps=0

.control
set num_threads=1

op
let vs = v(vdd)
let idd = -i(vtia)*1000
let vo = v(out)
echo "tia_idd_ma = $&idd"
echo "tia_out_dc_v = $&vo"
set vsup = "$&vs"

foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      let lev0 = $bit0*$vsup
      let lev1 = $bit1*$vsup
      let lev2 = $bit2*$vsup
      alter vb0 dc = $&lev0
      alter vb1 dc = $&lev1
      alter vb2 dc = $&lev2
      ac dec 50 1meg 20g
      let code = 4*$bit2 + 2*$bit1 + $bit0
      let zt = abs(v(out))
      let zt0 = zt[0]
      let peak = 20*log10(vecmax(zt)/zt0)
      let peak = peak*(peak gt 0)
      let zt3 = zt0/sqrt(2)
      meas ac f3db when zt=zt3 fall=1
      let bw = f3db/1e9
      let ztk = zt0/1e3
      echo "tia_bw_ghz_$&code = $&bw"
      echo "tia_peak_db_$&code = $&peak"
      echo "tia_zt_kohm_$&code = $&ztk"
    end
  end
end
.endc

.end
