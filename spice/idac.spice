.subckt idac out d0 d1 d2 d3 d4 d5 d6 vbp vdd vss

* local references
xmpr nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 10 uA, same size as the bias diode
xmnr nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; 20 units, so one unit carries 0.5 uA
xmpc ncas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 5 uA for the cascode bias
xmnc ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak diode sets the cascode gate near 1.3 V

* binary sinks
xmb0 nb0 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; unit sink, minimum width at l=1
xms0 nsum d0 nb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmb1 nb1 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1 nsum d1 nb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmb2 nb2 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 nsum d2 nb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmb3 nb3 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3 nsum d3 nb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmb4 nb4 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4 nsum d4 nb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmb5 nb5 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms5 nsum d5 nb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmb6 nb6 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms6 nsum d6 nb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
xmcas out ncas nsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; one cascode keeps the sink drains off the tia input
xmpo out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98   ; fixed 4 uA source

.ends idac
