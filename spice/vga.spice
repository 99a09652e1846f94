.subckt vga inp inn outp outn g0 g1 mute vbn vbp vdd vss

* code inverters
xng0b g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpg0b g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size
xng1b g1b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpg1b g1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size
xnmuteb muteb mute vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpmuteb muteb mute vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size

* gain code decode
xpd0a nor0 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xpd0b sel0 g0 nor0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xnd0a sel0 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xnd0b sel0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xni0 sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xpi0 sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level
xpd1a nor1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xpd1b sel1 g0b nor1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xnd1a sel1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xnd1b sel1 g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xni1 sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xpi1 sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level
xpd2a nor2 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xpd2b sel2 g0 nor2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xnd2a sel2 g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xnd2b sel2 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xni2 sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xpi2 sel2b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level
xpd3a nor3 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xpd3b sel3 g0b nor3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xnd3a sel3 g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xnd3b sel3 g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xni3 sel3b sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xpi3 sel3b sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level

* gm stage
xpairp ap inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; gm sets the -6 dB code at the shortest tap
xpairn an inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; gm sets the -6 dB code at the shortest tap
xmute tail muteb tailsw vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; mute switch, few mV drop
xtail tailsw vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 160 uA from vbn, near triode at the 0.85 V input

* replica sets the return sources
xrepp rdiode inp rtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; pair unit, same current density as the pair
xrepn rdiode inn rtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; pair unit, same current density as the pair
xrmute rtail muteb rtailsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; mute switch, scaled with the tail one
xrtail rtailsw vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 80 uA, same density as the tail
xrdiode rdiode rdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; carries the replica 80 uA
xrpull rdiode muteb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; turns the return sources off in mute
xsrcp ap rdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 80 uA, half the tail at the replica ratio
xsrcn an rdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 80 uA, half the tail at the replica ratio

* tia p
xnampp outp ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; output pole above 4 GHz with nine samplers
xpampp outp ap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; output pole above 4 GHz with nine samplers
xrfp0 ap tp0 vss sky130_fd_pr__res_high_po w=2.85 l=2.44   ; tap 0, 422 ohm with its switch
xrfp1 tp0 tp1 vss sky130_fd_pr__res_high_po w=2.85 l=1.87   ; tap 1, 779 ohm with its switch
xrfp2 tp1 tp2 vss sky130_fd_pr__res_high_po w=2.85 l=3.73   ; tap 2, 1347 ohm with its switch
xrfp3 tp2 tp3 vss sky130_fd_pr__res_high_po w=2.85 l=6.65   ; tap 3, 2248 ohm with its switch
xnsp0 tp0 sel0 outp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; nfet carries it, the pfet has no overdrive at 0.85 V
xpsp0 tp0 sel0b outp outp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; nfet carries it, the pfet has no overdrive at 0.85 V
xnsp1 tp1 sel1 outp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; as tap 0
xpsp1 tp1 sel1b outp outp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as tap 0
xnsp2 tp2 sel2 outp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; as tap 0
xpsp2 tp2 sel2b outp outp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as tap 0
xnsp3 tp3 sel3 outp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; as tap 0
xpsp3 tp3 sel3b outp outp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as tap 0

* tia n
xnampn outn an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; output pole above 4 GHz with nine samplers
xpampn outn an vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; output pole above 4 GHz with nine samplers
xrfn0 an tn0 vss sky130_fd_pr__res_high_po w=2.85 l=2.44   ; tap 0, 422 ohm with its switch
xrfn1 tn0 tn1 vss sky130_fd_pr__res_high_po w=2.85 l=1.87   ; tap 1, 779 ohm with its switch
xrfn2 tn1 tn2 vss sky130_fd_pr__res_high_po w=2.85 l=3.73   ; tap 2, 1347 ohm with its switch
xrfn3 tn2 tn3 vss sky130_fd_pr__res_high_po w=2.85 l=6.65   ; tap 3, 2248 ohm with its switch
xnsn0 tn0 sel0 outn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; nfet carries it, the pfet has no overdrive at 0.85 V
xpsn0 tn0 sel0b outn outn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; nfet carries it, the pfet has no overdrive at 0.85 V
xnsn1 tn1 sel1 outn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; as tap 0
xpsn1 tn1 sel1b outn outn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as tap 0
xnsn2 tn2 sel2 outn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; as tap 0
xpsn2 tn2 sel2b outn outn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as tap 0
xnsn3 tn3 sel3 outn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; as tap 0
xpsn3 tn3 sel3b outn outn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as tap 0
.ends vga
