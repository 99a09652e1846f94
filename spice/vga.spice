.subckt vga inp inn outp outn g0 g1 mute vbp vdd vss

* code inverters
xng0b g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpg0b g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size
xng1b g1b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpg1b g1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size

* gain code decode
xpd0a nor0 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xpd0b sel0 g0 nor0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xnd0a sel0 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xnd0b sel0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xpd1a nor1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xpd1b sel1 g0b nor1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xnd1a sel1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xnd1b sel1 g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xpd2a nor2 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xpd2b sel2 g0 nor2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xnd2a sel2 g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xnd2b sel2 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xpd3a nor3 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xpd3b sel3 g0b nor3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; static level
xnd3a sel3 g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level
xnd3b sel3 g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level

* mute
* the tail gate is switched to vdd rather than a switch put in series, which keeps its headroom at slow-cold
xnmuteb muteb mute vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum size
xpmuteb muteb mute vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static level, minimum size
xgate vbt mute vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; passes the bias, no dc current
xgoff vbt muteb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; holds the tails off in mute

* gm stage
* the pair units match the constant-gm unit in bias, so gm times the feedback resistance is a resistor ratio
xtail src vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; sixteen bias units, 50 mV above vdsat at slow-cold
xpairp ap inp src src sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; eight gm units, bulk on the source; wider costs the tia output load
xpairn an inn src src sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; eight gm units, bulk on the source

* return sinks, set by an eighth replica of the stage
xrtail rsrc vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; an eighth of the tail
xrepp rd inp rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; one unit on each input, with xrepn an eighth of the pair, so it sees the common mode and not the signal
xrepn rd inn rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; one unit
xrd rd rd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; wide enough that the replica's drain sits near the pair's at ffhot
xsinkp ap rd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; four times the diode, half the tail
xsinkn an rd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; four times the diode, half the tail

* tia p
xnampp outp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; tia unit and p/n ratio, eight units for nine sampler loads
xpampp outp ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; tia unit and p/n ratio
xcfp ap outp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5   ; damps the peaking of the two upper codes
xrfp0 ap tp0 vss sky130_fd_pr__res_high_po w=2.85 l=7.533   ; code 0, 4 dB under code 1
xrfp1 tp0 tp1 vss sky130_fd_pr__res_high_po w=2.85 l=4.403   ; code 1 adds 4 dB
xrfp2 tp1 tp2 vss sky130_fd_pr__res_high_po w=2.85 l=7.021   ; code 2 adds 4 dB
xrfp3 tp2 tp3 vss sky130_fd_pr__res_high_po w=2.85 l=11.067   ; code 3 adds 4 dB
xnsp0 tp0 sel0 outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; lvt, gate overdrive at the 0.85 V output
xnsp1 tp1 sel1 outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; as code 0
xnsp2 tp2 sel2 outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; as code 0
xnsp3 tp3 sel3 outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; as code 0

* tia n
xnampn outn an vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; tia unit and p/n ratio, eight units for nine sampler loads
xpampn outn an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; tia unit and p/n ratio
xcfn an outn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5   ; damps the peaking of the two upper codes
xrfn0 an tn0 vss sky130_fd_pr__res_high_po w=2.85 l=7.533   ; code 0, 4 dB under code 1
xrfn1 tn0 tn1 vss sky130_fd_pr__res_high_po w=2.85 l=4.403   ; code 1 adds 4 dB
xrfn2 tn1 tn2 vss sky130_fd_pr__res_high_po w=2.85 l=7.021   ; code 2 adds 4 dB
xrfn3 tn2 tn3 vss sky130_fd_pr__res_high_po w=2.85 l=11.067   ; code 3 adds 4 dB
xnsn0 tn0 sel0 outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; lvt, gate overdrive at the 0.85 V output
xnsn1 tn1 sel1 outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; as code 0
xnsn2 tn2 sel2 outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; as code 0
xnsn3 tn3 sel3 outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; as code 0
.ends vga
