.subckt demux_dff d ck q vdd vss
* input stage, transparent while ck is low
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ; series pair, pulls x up within half a cycle
xp2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; series pair, pulls x up within half a cycle
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; minimum, d sees little load

* precharge and evaluate
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68      ; precharge has the whole low phase
xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        ; y must fall before the next d arrives
xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; y must fall before the next d arrives

* output stage, holds while ck is low
xp4 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; matched to the pull-down stack
xn4 z y n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        ; wide stack keeps the z glitch short
xn5 n3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; wide stack keeps the z glitch short

* static output, also hides the dynamic node
xp5 q z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; drives a mux or the output pin
xn6 q z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; drives a mux or the output pin
.ends demux_dff

.subckt demux_mux load hold sel selb y vdd vss
xn1 y sel load vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, drives one flop input
xp1 y selb load vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, drives one flop input
xn2 y selb hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, drives one flop input
xp2 y sel hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, drives one flop input
.ends demux_mux

.subckt demux_inv a y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; drives four mux or flop gates
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; drives four mux or flop gates
.ends demux_inv

.subckt demux din ck ldi ldo ck200 q0 q1 q2 q3 vdd vss
* load strobe
xstrobe ldi ck ldo vdd vss demux_dff
xstrobeb ldo ldob vdd vss demux_inv

* shift register, s3 holds the earliest bit
xshift0 din ck s0 vdd vss demux_dff
xshift1 s0 ck s1 vdd vss demux_dff
xshift2 s1 ck s2 vdd vss demux_dff
xshift3 s2 ck s3 vdd vss demux_dff

* nibble register
xmux0 s3 n0 ldo ldob m0 vdd vss demux_mux
xmux1 s2 n1 ldo ldob m1 vdd vss demux_mux
xmux2 s1 n2 ldo ldob m2 vdd vss demux_mux
xmux3 s0 n3 ldo ldob m3 vdd vss demux_mux
xnibble0 m0 ck n0 vdd vss demux_dff
xnibble1 m1 ck n1 vdd vss demux_dff
xnibble2 m2 ck n2 vdd vss demux_dff
xnibble3 m3 ck n3 vdd vss demux_dff

* retime on the falling edge of ck200
xretimeck ck200 ckr vdd vss demux_inv
xretime0 n0 ckr q0 vdd vss demux_dff
xretime1 n1 ckr q1 vdd vss demux_dff
xretime2 n2 ckr q2 vdd vss demux_dff
xretime3 n3 ckr q3 vdd vss demux_dff

cw_ck ck vss 6f     ; wire estimate
cw_ckr ckr vss 2f   ; wire estimate
.ends demux
