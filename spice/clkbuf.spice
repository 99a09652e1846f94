.subckt clkbuf in out vdd vss
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78        ; 4 fF input behind the 100 ohm source
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78        ; 4 fF input behind the 100 ohm source
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38      ; taper by about 3
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; taper by about 3
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 m=4  ; taper by about 3
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 m=2  ; taper by about 3
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 m=8  ; 50 ps edges into 140 fF
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=4   ; 50 ps edges into 140 fF

cw_out out vss 25f ; wire estimate
.ends clkbuf
