.subckt tia in out b0 b1 b2 vdd vss

* lvt on both types because a standard pfet is nearly off at mid-rail at ss, 1.71 V and -40 C.
* the pfets use the shortest lvt pfet bin (l=0.35).
* wide devices are written as the fingers drawn, so the schematic takes the same model bins as the layout.
* finger counts keep the bias current of each drawn source and drain column within what its strap carries at ff.
* each diode load is split into a fixed half and a half starved through series devices on vcn and vcp,
* which tia_bias sets so that a replica of stage 3 holds its gain.

* stage 1
xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.125 l=0.15 m=4 ad=0.3262 as=0.3262 pd=2.83 ps=2.83   ; input stage, sized to keep the extracted n1 pole above the loop crossover at ss
xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 m=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08   ; p/n ratio sets the trip point near vdd/2
xln1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.78 l=0.15 m=2 ad=0.2262 as=0.2262 pd=2.14 ps=2.14   ; fixed load, 0.65 of the 2.4 um diode it replaces
xlp1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.365 l=0.35 m=2 ad=0.3958 as=0.3958 pd=3.31 ps=3.31   ; fixed load, same ratio as the main inverter
xdn1 n1 n1 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.78 l=0.15 m=2 ad=0.2262 as=0.2262 pd=2.14 ps=2.14   ; starved load, as wide as the fixed one
xdp1 n1 n1 sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.365 l=0.35 m=2 ad=0.3958 as=0.3958 pd=3.31 ps=3.31   ; starved load, as wide as the fixed one
xcn1 sn1 vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.78 l=0.15 m=4 ad=0.2262 as=0.2262 pd=2.14 ps=2.14   ; series device twice the starved width, so vcn high restores the whole load
xcp1 sp1 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.365 l=0.35 m=4 ad=0.3958 as=0.3958 pd=3.31 ps=3.31   ; series device twice the starved width

* stage 2
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; taper toward the output stage
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; p/n ratio as stage 1
xln2 n2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6045 l=0.15 m=3 ad=0.1753 as=0.1753 pd=1.789 ps=1.789   ; fixed load, 0.65 of the 2.79 um diode it replaces
xlp2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8135 l=0.35 m=2 ad=0.5259 as=0.5259 pd=4.207 ps=4.207   ; fixed load
xdn2 n2 n2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6045 l=0.15 m=3 ad=0.1753 as=0.1753 pd=1.789 ps=1.789   ; starved load
xdp2 n2 n2 sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8135 l=0.35 m=2 ad=0.5259 as=0.5259 pd=4.207 ps=4.207   ; starved load
xcn2 sn2 vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.209 l=0.15 m=3 ad=0.3506 as=0.3506 pd=2.998 ps=2.998   ; series device, twice the starved width
xcp2 sp2 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8135 l=0.35 m=4 ad=0.5259 as=0.5259 pd=4.207 ps=4.207   ; series device, twice the starved width

* stage 3
xmn3 out n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; drives the feedback bank and the s2d input
xmp3 out n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; p/n ratio as stage 1
xln3 out out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6045 l=0.15 m=4 ad=0.1753 as=0.1753 pd=1.789 ps=1.789   ; fixed load, 0.65 of the 3.72 um diode it replaces
xlp3 out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.209 l=0.35 m=4 ad=0.3506 as=0.3506 pd=2.998 ps=2.998   ; fixed load
xdn3 out out sn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.6045 l=0.15 m=4 ad=0.1753 as=0.1753 pd=1.789 ps=1.789   ; starved load
xdp3 out out sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.209 l=0.35 m=4 ad=0.3506 as=0.3506 pd=2.998 ps=2.998   ; starved load
xcn3 sn3 vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.209 l=0.15 m=4 ad=0.3506 as=0.3506 pd=2.998 ps=2.998   ; series device, twice the starved width
xcp3 sp3 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.418 l=0.35 m=4 ad=0.7012 as=0.7012 pd=5.416 ps=5.416   ; series device, twice the starved width

* gain loop
xbias vcn vcn vcp vdd vss tia_bias

* feedback bank
* every code branch is a copy of one resistor and switch unit, so the steps are equal in conductance
xrf in out vss sky130_fd_pr__res_high_po w=0.35 l=9.66   ; code 0 value, keeps slow-cold with low resistors under 0.92 GHz at -40 C, minimum width for low capacitance
xrb0 in f0 vss sky130_fd_pr__res_high_po w=0.35 l=60.7   ; unit step less the switch resistance, brings fast-hot with high resistors into the window on codes 6 and 7
xsn0 out b0 f0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch at the low impedance end, lvt for mid-rail
xsp0 out b0n f0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; pairs with the nfet switch
xrb1 in f1 vss sky130_fd_pr__res_high_po w=0.35 l=60.7 m=2   ; two units
xsn1 out b1 f1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; two units
xsp1 out b1n f1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; two units
xrb2 in f2 vss sky130_fd_pr__res_high_po w=0.35 l=60.7 m=4   ; four units
xsn2 out b2 f2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; four units
xsp2 out b2n f2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; four units

* code inverters
xin0 b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static, as wide as the pfet so every column takes a via
xip0 b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static, minimum size
xin1 b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static, as wide as the pfet so every column takes a via
xip1 b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static, minimum size
xin2 b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static, as wide as the pfet so every column takes a via
xip2 b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static, minimum size

.ends tia
