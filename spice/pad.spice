.subckt pad io vdd vss

* esd diodes
* the esd variants are used because the plain diodes hide a sub-nanoohm resistance
* behind an internal node, which stalls the lane transient and puts a false current
* into the tia input. Their model scales area by 1.54, so 23.38 um2 is a 6 um square.
xdn vss io sky130_fd_pr__diode_pw2nd_05v5_esd area=23.38 perim=24   ; 6 um square, 57 fF for both at 0.9 V
xdp io vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=23.38 perim=24   ; same size as the n diode

* the kit subcircuit reads perim, and silently ignores pj
cpad io vss 93f   ; pad metal and wire estimate, brings io to 150 fF

.ends pad
