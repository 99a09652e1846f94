.subckt bias iref vbp_vga vbp_idac vbp_tdac vdd vss

* reference diode on the external current
xrg iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=8.5   ; joins gate to drain, about 9 kOhm and no dc current
xmn1 iref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; reference diode, carries iref

* idac leg
xmni vbp_idac vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; copies iref
xmpi vbp_idac vbp_idac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 10 uA diode, the idac's unit reference
xci vbp_idac vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; keeps signal off the idac line

* threshold DAC leg
xmnt vbp_tdac vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; copies iref
xmpt vbp_tdac vbp_tdac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 10 uA diode
xcpt vbp_tdac vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; holds the line against the three DACs' steps

* constant-gm reference for the vga
* xp1 is one vga pair unit, so the pair's gm follows 1/rs and the vga gain is a ratio of high_po resistors
xp1 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; one gm unit, about 11 uA at tt
xp2 d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; four units, gm of xp1 near 1.5/rs; bulk on the source
xrs vdd s2 vss sky130_fd_pr__res_high_po w=1.41 l=60   ; 14 kOhm at tt
xn3 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; mirror forces equal currents
xn4 g1 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; mirror forces equal currents

* start-up
* with no current d2 sits at vss, su rises and xsu3 pulls g1 down until the loop carries its current
xsu1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak pull-up, well under 1 uA
xsu2 su d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; holds su low once d2 is up
xsu3 g1 su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; kick, off in operation

* vga leg
xn5 vbp_vga d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; copies the unit current
xp5 vbp_vga vbp_vga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; one vga tail unit
xcv vbp_vga vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; keeps the tail's common-mode ripple off the line
.ends bias
