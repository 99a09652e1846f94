.subckt xor a ab b bb y yb vdd vss

* cross-coupled loads
xloady y yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   ; weaker than the nmos stack, so a tree overpowers it
xloadyb yb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   ; as xloady

* b selects the branch
xselb nb b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; stacked pair, 160 ps at ss into a flop
xselbb nbb bb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; as xselb

* a steers the selected branch
xya y a nb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; as xselb
xyba yb ab nb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; as xselb
xyab y ab nbb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; as xselb
xybb yb a nbb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; as xselb

cwy y vss 1f   ; wire estimate
cwyb yb vss 1f   ; wire estimate

.ends xor
