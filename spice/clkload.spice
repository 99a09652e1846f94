.subckt clkload ck vdd vss
* the clock gates of a demux slice (nine flops) and of the divider (four flops),
* with drains and sources at the rail each one rests at. Phases 1 to 3 carry one
* each, to match the monitor slice and divider that phase 0 drives.
xp2 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=13 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; series input pfet of each flop
xp3 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m=13 ad=0.1595 as=0.1595 pd=1.68 ps=1.68   ; precharge pfet of each flop
xn3 vss ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=13 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; evaluate nfet of each flop
xn5 vss ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=13 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; output stack nfet of each flop
cw_ck ck vss 10f    ; wire estimate, as demux and div carry
.ends clkload
