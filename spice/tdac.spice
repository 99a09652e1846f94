.subckt tdac outp outn d0 d1 d2 d3 d4 d5 d6 sign vbn vbp vdd vss

* code inverters
xnd0b d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpd0b d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size
xnd1b d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpd1b d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size
xnd2b d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpd2b d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size
xnd3b d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpd3b d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size
xnd4b d4b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpd4b d4b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size
xnd5b d5b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpd5b d5b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size
xnd6b d6b d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpd6b d6b d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size
xnsignb signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpsignb signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size

* unit bias
xnref pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 10 uA from vbn
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 10 uA over 25 units sets the lsb
xpref nbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 10 uA from vbp
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 10 uA over 25 units sets the lsb

* binary sinks and sources
xnu0 nu0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 units at the diode density
xns0 nsum d0 nu0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xpu0 pu0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 units at the diode density
xps0 psum d0b pu0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xnu1 nu1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2 units at the diode density
xns1 nsum d1 nu1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xpu1 pu1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2 units at the diode density
xps1 psum d1b pu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xnu2 nu2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 4 units at the diode density
xns2 nsum d2 nu2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xpu2 pu2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 4 units at the diode density
xps2 psum d2b pu2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xnu3 nu3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 8 units at the diode density
xns3 nsum d3 nu3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xpu3 pu3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 8 units at the diode density
xps3 psum d3b pu3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xnu4 nu4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 16 units at the diode density
xns4 nsum d4 nu4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xpu4 pu4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 16 units at the diode density
xps4 psum d4b pu4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xnu5 nu5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 32 units at the diode density
xns5 nsum d5 nu5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xpu5 pu5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 32 units at the diode density
xps5 psum d5b pu5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xnu6 nu6 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 64 units at the diode density
xns6 nsum d6 nu6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV
xpu6 pu6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 64 units at the diode density
xps6 psum d6b pu6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch, drop under 10 mV

* sign steering
xnsp ip signb nsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; carries up to 51 uA
xnsn in sign nsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; carries up to 51 uA
xpsn in sign psum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; carries up to 51 uA
xpsp ip signb psum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; carries up to 51 uA

* replica tia p
xnampp outp ip vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; quarter of the vga amplifier, same unit
xpampp outp ip vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; quarter of the vga amplifier, same unit
xrfp outp ip vss sky130_fd_pr__res_high_po w=2.85 l=25.93   ; sets 2 mV per code with the unit current
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; holds the threshold against kickback

* replica tia n
xnampn outn in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; quarter of the vga amplifier, same unit
xpampn outn in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; quarter of the vga amplifier, same unit
xrfn outn in vss sky130_fd_pr__res_high_po w=2.85 l=25.93   ; sets 2 mV per code with the unit current
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; holds the threshold against kickback
.ends tdac
