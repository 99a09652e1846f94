.subckt tia in out b0 b1 b2 vdd vss

* lvt on both types because a standard pfet is nearly off at mid-rail at ss, 1.71 V and -40 C.
* the pfets use the shortest lvt pfet bin (l=0.35).
* stage 1
xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58   ; input stage, kept small for the input capacitance
xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58   ; p/n ratio sets the trip point near vdd/2
xln1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.63 l=0.15 ad=0.4727 as=0.4727 pd=3.84 ps=3.84   ; diode inverter load, stage gain about 1.8
xlp1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.26 l=0.35 ad=0.9454 as=0.9454 pd=7.1 ps=7.1   ; same ratio as the main inverter

* stage 2
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; taper toward the output stage
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; p/n ratio as stage 1
xln2 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.79 l=0.15 ad=0.8091 as=0.8091 pd=6.16 ps=6.16   ; load ratio as stage 1
xlp2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.58 l=0.35 ad=1.6182 as=1.6182 pd=11.74 ps=11.74   ; load ratio as stage 1

* stage 3
xmn3 out n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; drives the feedback bank and the s2d input
xmp3 out n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; p/n ratio as stage 1
xln3 out out vss vss sky130_fd_pr__nfet_01v8_lvt w=3.72 l=0.15 ad=1.0788 as=1.0788 pd=8.02 ps=8.02   ; load ratio as stage 1
xlp3 out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.44 l=0.35 ad=2.1576 as=2.1576 pd=15.46 ps=15.46   ; load ratio as stage 1

* feedback bank
* every code branch is a copy of one resistor and switch unit, so the steps are equal in conductance
xrf in out vss sky130_fd_pr__res_high_po w=0.35 l=8.52   ; code 0 value, minimum width for low capacitance
xrb0 in f0 vss sky130_fd_pr__res_high_po w=0.35 l=54.23   ; unit step less the switch resistance
xsn0 out b0 f0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch at the low impedance end, lvt for mid-rail
xsp0 out b0n f0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; pairs with the nfet switch
xrb1 in f1 vss sky130_fd_pr__res_high_po w=0.35 l=54.23 m=2   ; two units
xsn1 out b1 f1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; two units
xsp1 out b1n f1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; two units
xrb2 in f2 vss sky130_fd_pr__res_high_po w=0.35 l=54.23 m=4   ; four units
xsn2 out b2 f2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; four units
xsp2 out b2n f2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; four units

* code inverters
xin0 b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static, minimum size
xip0 b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static, minimum size
xin1 b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static, minimum size
xip1 b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static, minimum size
xin2 b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static, minimum size
xip2 b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static, minimum size

cw_in in vss 4f   ; wire estimate
cw_out out vss 3f   ; wire estimate

.ends tia
