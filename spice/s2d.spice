.subckt s2d in outn vdd vss

* the true side is the tia output itself, so the tia sees this inverter and one vga input only
xndrive outn in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; tia unit and p/n ratio, so the trip point follows the tia's
xpdrive outn in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; tia unit and p/n ratio
xnload outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; diode load equal to the drive, gain -1
xpload outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; diode load equal to the drive, gain -1
.ends s2d
