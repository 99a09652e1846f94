tia closed-loop peaking over the bandwidth code, loaded as in the lane

* supply
vtia vdd 0 {vdd}

* photodiode and bond wire, with the pad and idac at code 57 as 155 fF (ac at 1 to 2 GHz, typical)
iph 0 pd dc 0 ac 1
cpd pd 0 120f
lbond pd in 250p
cin in 0 155f

* the tia into the s2d and vga inputs
xtia in out b0 b1 b2 vdd 0 tia
cs2d out 0 62f   ; s2d and vga input, ac at 0.5 to 1.5 GHz at tt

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
echo "tia_idd_ma = $&idd"
set vsup = "$&vs"
set worst = 0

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
      echo "tia_peak_db_$&code = $&peak"
      echo "tia_bw_ghz_$&code = $&bw"
      if peak > $worst
        set worst = "$&peak"
      end
    end
  end
end

echo "tia_peak_db = $worst"

* input-referred noise current at bw 3, 1 MHz to 2 GHz
alter vb0 dc = $vsup
alter vb1 dc = $vsup
alter vb2 dc = 0
noise v(out) iph dec 20 1meg 2g
let noise_na = inoise_total * 1e9
echo "tia_noise_na = $&noise_na"
.endc

.end
