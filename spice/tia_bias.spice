.subckt tia_bias vc vcn vcp vdd vss

* vc is the amplifier output and vcn the control that the replicas and the tia take; the tia joins them

* gain replicas, each a quarter of stage 3
xr0 vm vm vcn vcp vdd vss tia_replica   ; input at its own output, so vm is the trip point
xr1 in1 o1 vcn vcp vdd vss tia_replica
xr2 in2 o2 vcn vcp vdd vss tia_replica

* reference string about the trip point
* the legs that set the ratio are xhigh_po of one width, so it holds over temperature and resistor corner
xrt vdd tp vss sky130_fd_pr__res_xhigh_po w=0.35 l=38   ; about 3 uA of string current
xro1 tp in1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.95   ; sets the target gain near 1.77 at tt, which peaks less at slow-cold and compresses the top level less
xri1 in1 vm vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.6   ; about 27 mV of drive either side of the trip point
xri2 vm in2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.6   ; as xri1
xro2 in2 bt vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.95   ; as xro1
xrb bt vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=38   ; as xrt

* error nodes
* q - p is half the replica pair's output difference less the string's outer difference
xra1 o2 q vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.6   ; 100 kOhm, loads a replica output by about 2 %
xra2 q bt vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.6
xra3 o1 p vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.6
xra4 p tp vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.6

* amplifier bias
xrbias vdd nb vss sky130_fd_pr__res_xhigh_po w=0.35 l=33   ; about 4 uA
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt t1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; first stage tail
xms vc nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; second stage sink

* two-stage amplifier
* xmo is twice a mirror half at the same current density, so the first stage balances with no systematic offset
xm1 x p t1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; lvt, the inputs sit at the trip point, 0.83 V at ss and 1.71 V
xm2 y q t1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; lvt, keeps the first stage out of triode at ss and -40 C
xmpy y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo vc y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcc y vc sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; miller capacitor, sets the loop crossover near 0.5 MHz
xcl vc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; holds vc against the tia's signal through the series gates

* pfet control
xgn vcp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; the replica series pair scaled to the narrowest bin, so vcp passes the same current density
xgp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tia_bias

.subckt tia_replica in out vcn vcp vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; one quarter of stage 3, finger for finger
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln out out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6045 l=0.15 ad=0.1753 as=0.1753 pd=1.789 ps=1.789
xlp out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.209 l=0.35 ad=0.3506 as=0.3506 pd=2.998 ps=2.998
xsn out out sn vss sky130_fd_pr__nfet_01v8_lvt w=0.6045 l=0.15 ad=0.1753 as=0.1753 pd=1.789 ps=1.789
xsp out out sp vdd sky130_fd_pr__pfet_01v8_lvt w=1.209 l=0.35 ad=0.3506 as=0.3506 pd=2.998 ps=2.998
xcn sn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.209 l=0.15 ad=0.3506 as=0.3506 pd=2.998 ps=2.998
xcp sp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.418 l=0.35 ad=0.7012 as=0.7012 pd=5.416 ps=5.416
.ends tia_replica
