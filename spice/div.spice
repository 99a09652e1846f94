.subckt div_dff d ck q qb vdd vss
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

* static outputs
xp5 q z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; drives two gates and an inverter
xn6 q z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; drives two gates and an inverter
xp6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ; drives two gates
xn7 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; drives two gates
.ends div_dff

.subckt div_nor2 a b y vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; series pair, rise in about 100 ps
xp2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; series pair, rise in about 100 ps
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; minimum
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; minimum
.ends div_nor2

.subckt div_nor3 a b c y vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1        ; stack of three, rise in about 120 ps
xp2 n2 b n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         ; stack of three, rise in about 120 ps
xp3 y c n2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1          ; stack of three, rise in about 120 ps
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; minimum
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; minimum
xn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; minimum
.ends div_nor3

.subckt div_mux a b sel selb y vdd vss
xn1 y sel a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; minimum, drives one gate pair
xp1 y selb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; minimum, drives one gate pair
xn2 y selb b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; minimum, drives one gate pair
xp2 y sel b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; minimum, drives one gate pair
.ends div_mux

.subckt div_buf a y vdd vss
xp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ; first of a taper by three
xn1 m1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; first of a taper by three
xp2 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58        ; taper by three
xn2 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98        ; taper by three
xp3 y m2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58         ; 120 fF in about 100 ps
xn3 y m2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58         ; 120 fF in about 100 ps
.ends div_buf

.subckt div ck rst ck200 ck100 ld vdd vss
* johnson pair, states ab = 00 10 11 01
xnext_a b rst da vdd vss div_nor2
xnext_b ab rst db vdd vss div_nor2
xflop_a da ck a ab vdd vss div_dff
xflop_b db ck b bb vdd vss div_dff

* eighth rate, toggles on leaving state 01
xlast a bb last vdd vss div_nor2
xlastb_p lastb last vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives one mux
xlastb_n lastb last vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; drives one mux
xtoggle t tb last lastb keepb vdd vss div_mux
xnext_t keepb rst dt vdd vss div_nor2
xflop_t dt ck t tb vdd vss div_dff

* strobe in state 11, decoded from state 10
xnext_ld ab b rst dld vdd vss div_nor3
xflop_ld dld ck ldq ldqb vdd vss div_dff

* outputs
xbuf200 b ck200 vdd vss div_buf
xbuf100 t ck100 vdd vss div_buf
xld_p ld ldqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; two flop inputs and their wire
xld_n ld ldqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; two flop inputs and their wire

cw_ck ck vss 4f        ; wire estimate
cw_ld ld vss 10f       ; wire estimate
cw_ck200 ck200 vss 20f ; wire estimate
cw_ck100 ck100 vss 10f ; wire estimate
.ends div
