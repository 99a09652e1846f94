.subckt s2d in outp outn vdd vss

* inverting half
xndrive outn in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; same unit as the load, gain -1
xpdrive outn in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; same unit as the load, gain -1
xnload outn outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; diode load, matches drive
xpload outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; diode load, matches drive

* true half
xpass in outp vss sky130_fd_pr__res_high_po w=1.41 l=2.7   ; rc delay matched to the inverting half
.ends s2d
