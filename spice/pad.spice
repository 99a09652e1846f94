.subckt pad io vdd vss

* esd diodes
xdn vss io sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24   ; 6 um square, 57 fF for both at 0.9 V
xdp io vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24   ; same size as the n diode

* the kit subcircuit reads perim, and silently ignores pj
cpad io vss 93f   ; pad metal and wire estimate, brings io to 150 fF

.ends pad
