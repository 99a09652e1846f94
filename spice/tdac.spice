.subckt tdac_latch d ck ckb on off vdd vss
* input stage, transparent while ck is low
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, its rise is the slower edge
xp2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, its rise is the slower edge
xn2 x ckb n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; waits one inverter for ckb, so wider to fall with the pmos rise
xn1 n2 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; waits one inverter for ckb, so wider to fall with the pmos rise

* forward inverter
xp3 q x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; rises as fast as it falls, which aligns on and off edges
xn3 q x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum

* hold while ck is high
xp4 n3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, holds a static level
xp5 x ckb n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, holds a static level
xn5 x ck n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, holds a static level
xn4 n4 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, holds a static level

* switch drivers
* off passes q through an always-on pass gate with about the delay of the inverter for on, so the two
* switches of an element cross together
xp6 on q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; two switch gates and a dummy, about 5 fF
xn6 on q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; two switch gates and a dummy, about 5 fF
xn7 off vdd q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; pass gate, delay of the on inverter
xp7 off vss q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; pass gate, delay of the on inverter
.ends tdac_latch

.subckt tdac outp outn d0 d1 d2 d3 d4 d5 d6 sign ck100 vbp vdd vss

* local clock
* the latch pmos and the hold nmos take ck100 itself, so the input nmos close one inverter after the
* rising edge, and a code bit must not change within 100 ps after it
xpckb ckb ck100 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twelve latches, about 25 fF
xnckb ckb ck100 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; twelve latches, about 25 fF

* thermometer decode of d6 to d4, inverted
xpt1a t1a d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xpt1b t1b d5 t1a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xpt1c t1 d4 t1b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xnt1a t1 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnt1b t1 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnt1c t1 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xpt2a t2a d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xpt2b t2 d5 t2a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xnt2a t2 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnt2b t2 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xpt3a t3a d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xpt3b t3 d5 t3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xpt3c t3 d4 t3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xnt3a t3 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnt3b t3 d5 t3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnt3c t3b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xpt4 t4 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xnt4 t4 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xpt5a t5 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xpt5b t5 d5 t5a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xpt5c t5a d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xnt5a t5 d6 t5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnt5b t5b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnt5c t5b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xpt6a t6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xpt6b t6 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xnt6a t6 d6 t6a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnt6b t6a d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xpt7a t7 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xpt7b t7 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xpt7c t7 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xnt7a t7 d6 t7a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnt7b t7a d5 t7b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnt7c t7b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum

* binary bits and sign, inverted like the decode
xpd0b d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xnd0b d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xpd1b d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xnd1b d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xpd2b d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xnd2b d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xpd3b d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xnd3b d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xpsignb signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, matched to the nmos
xnsignb signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum

* retiming
xlb0 d0b ck100 ckb on_b0 off_b0 vdd vss tdac_latch
xlb1 d1b ck100 ckb on_b1 off_b1 vdd vss tdac_latch
xlb2 d2b ck100 ckb on_b2 off_b2 vdd vss tdac_latch
xlb3 d3b ck100 ckb on_b3 off_b3 vdd vss tdac_latch
xlt1 t1 ck100 ckb on_t1 off_t1 vdd vss tdac_latch
xlt2 t2 ck100 ckb on_t2 off_t2 vdd vss tdac_latch
xlt3 t3 ck100 ckb on_t3 off_t3 vdd vss tdac_latch
xlt4 t4 ck100 ckb on_t4 off_t4 vdd vss tdac_latch
xlt5 t5 ck100 ckb on_t5 off_t5 vdd vss tdac_latch
xlt6 t6 ck100 ckb on_t6 off_t6 vdd vss tdac_latch
xlt7 t7 ck100 ckb on_t7 off_t7 vdd vss tdac_latch
xlsign signb ck100 ckb sign_on sign_off vdd vss tdac_latch

* unit bias
* The kit scales a device's mismatch by mult and its current by m, so parallel devices carry both.
* The pmos diode copies the sinks' own gate line, so at code 0 the source and the sinks differ only by
* the matching of their units. xnref sees that line through a low-pass filter, because a code step
* kicks nbias and a source that followed the kick late would turn it into a differential glitch.
xpref nbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 10 uA from vbp
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 10 uA over 50 units sets the lsb, so the quarter replica stays linear at sscold
xrnref nbias nref vss sky130_fd_pr__res_high_po w=0.35 l=100   ; about 100 kOhm, near 0.1 us with xcnref and the gates
xcnref nref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; holds nref through the kick of a step
xnref pbias nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 50 sink units, a copy of the nmos diode
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 50 units, so the source units carry the sink unit current

* steered sinks, four binary and seven of 16 units
* every element always sinks its current, from onsum when on and from offsum when off, so its drain
* never swings. The half-width dummies take back the charge that the switch gates couple into the sums.
xnu_b0 nu_b0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 unit at the diode density
xnon_b0 onsum on_b0 nu_b0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xnoff_b0 offsum off_b0 nu_b0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xndon_b0 onsum off_b0 onsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xndoff_b0 offsum on_b0 offsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xnu_b1 nu_b1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2 units at the diode density
xnon_b1 onsum on_b1 nu_b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xnoff_b1 offsum off_b1 nu_b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xndon_b1 onsum off_b1 onsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xndoff_b1 offsum on_b1 offsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xnu_b2 nu_b2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 4 units at the diode density
xnon_b2 onsum on_b2 nu_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xnoff_b2 offsum off_b2 nu_b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xndon_b2 onsum off_b2 onsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xndoff_b2 offsum on_b2 offsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xnu_b3 nu_b3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 8 units at the diode density
xnon_b3 onsum on_b3 nu_b3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xnoff_b3 offsum off_b3 nu_b3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xndon_b3 onsum off_b3 onsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xndoff_b3 offsum on_b3 offsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xnu_t1 nu_t1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 16 units at the diode density
xnon_t1 onsum on_t1 nu_t1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xnoff_t1 offsum off_t1 nu_t1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xndon_t1 onsum off_t1 onsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xndoff_t1 offsum on_t1 offsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xnu_t2 nu_t2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 16 units at the diode density
xnon_t2 onsum on_t2 nu_t2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xnoff_t2 offsum off_t2 nu_t2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xndon_t2 onsum off_t2 onsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xndoff_t2 offsum on_t2 offsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xnu_t3 nu_t3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 16 units at the diode density
xnon_t3 onsum on_t3 nu_t3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xnoff_t3 offsum off_t3 nu_t3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xndon_t3 onsum off_t3 onsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xndoff_t3 offsum on_t3 offsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xnu_t4 nu_t4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 16 units at the diode density
xnon_t4 onsum on_t4 nu_t4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xnoff_t4 offsum off_t4 nu_t4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xndon_t4 onsum off_t4 onsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xndoff_t4 offsum on_t4 offsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xnu_t5 nu_t5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 16 units at the diode density
xnon_t5 onsum on_t5 nu_t5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xnoff_t5 offsum off_t5 nu_t5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xndon_t5 onsum off_t5 onsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xndoff_t5 offsum on_t5 offsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xnu_t6 nu_t6 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 16 units at the diode density
xnon_t6 onsum on_t6 nu_t6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xnoff_t6 offsum off_t6 nu_t6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xndon_t6 onsum off_t6 onsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xndoff_t6 offsum on_t6 offsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xnu_t7 nu_t7 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 16 units at the diode density
xnon_t7 onsum on_t7 nu_t7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xnoff_t7 offsum off_t7 nu_t7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; switch, drop under 100 mV at ss
xndon_t7 onsum off_t7 onsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch
xndoff_t7 offsum on_t7 offsum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dummy, half the switch

* source returning the off current
xpfull psum pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=127 mult=127 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 127 units at the diode density

* sign steering
xnsop ip sign_off onsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; carries up to 51 uA, under 100 mV at ss
xnson in sign_on onsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; carries up to 51 uA, under 100 mV at ss
xnsfn in sign_off offsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; carries up to 51 uA, under 100 mV at ss
xnsfp ip sign_on offsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; carries up to 51 uA, under 100 mV at ss
xnspn in sign_off psum vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; carries 51 uA, keeps the source out of triode at ss
xnspp ip sign_on psum vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   ; carries 51 uA, keeps the source out of triode at ss

* replica tia p
xnampp outp ip vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; quarter of the vga amplifier, same unit
xpampp outp ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; quarter of the vga amplifier, same unit
xrfp outp ip vss sky130_fd_pr__res_high_po w=2.85 l=51.86   ; sets 2 mV per code with the unit current
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=6 mult=6   ; holds the threshold against kickback, and slows the loop so switch charge stays under a quarter lsb

* replica tia n
xnampn outn in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; quarter of the vga amplifier, same unit
xpampn outn in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; quarter of the vga amplifier, same unit
xrfn outn in vss sky130_fd_pr__res_high_po w=2.85 l=51.86   ; sets 2 mV per code with the unit current
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=6 mult=6   ; holds the threshold against kickback, and slows the loop so switch charge stays under a quarter lsb
.ends tdac
