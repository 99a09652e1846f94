.subckt s2d in outn vdd vss

* the true side is the tia output itself, so the tia sees this inverter and one vga input only
xndrive outn in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; tia unit and p/n ratio, so the trip point follows the tia's
xpdrive outn in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 m=3 ad=0.522 as=0.522 pd=4.18 ps=4.18   ; 0.9 of the tia ratio, because the tia output rests about 10 mV under a plain inverter trip
xnload outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; diode load equal to the drive, gain -1
xpload outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 m=3 ad=0.522 as=0.522 pd=4.18 ps=4.18   ; diode load equal to the drive, gain -1
.ends s2d
