.subckt sampler inp inn thp thn clk q qb t0 t1 t2 t3 ts vdd vss

* input pairs and clocked tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; deep triode when on, so the pairs set the current
xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; lvt for overdrive at 0.86 V, l=0.3 for matching
xthn xp thn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; equal to xinp for unity threshold gain
xinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; equal to xinp
xthp xn thp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; equal to xinp

* regenerative latch
xlatnp outp outn xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lvt so regeneration starts while xp is still high
xlatnn outn outp xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xlatnp
xlatpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; wider only adds load on the outputs
xlatpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; matches xlatpp

* precharge while clk is low
xpreop outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; restores outp well inside half a period
xpreon outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; as xpreop
* The integrating nodes need the wider device. The trim bank loads them most near vdd,
* where a precharge device is weakest. At w=0.7, xp stayed 80 mV short of vdd at ss and
* -40 C with full trim, which gave 2 mV of input-referred memory, and w=1 leaves 0.2 mV.
xprexp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; full reset of xp under the trim bank
xprexn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as xprexp

* output buffers
* The latch outputs see only these inverters. The state-dependent gate load of an sr
* latch placed directly on outp and outn gave about 1 mV of hysteresis.
xsetpn set outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum load on the latch
xsetpp set outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; trip point near 1 V to catch the falling side early
xsetbn setb set vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; drives the sr latch
xsetbp setb set vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; restores setb during precharge
xresetpn reset outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xsetpn
xresetpp reset outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; as xsetpp
xresetbn resetb reset vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; as xsetbn
xresetbp resetb reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; as xsetbp

* nand sr latch
* set and reset also drive the far output directly, and cut its hold pull-up, so q
* and qb switch together instead of one gate delay apart.
xqup q setb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; drives the xor input and wire
xqholdp q qb holdq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; hold only
xqcutp holdq reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xqholdp
xqdown q reset vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; direct clear, same strength as xqup
xqholdn q qb stackq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; hold only, minimum
xqgaten stackq setb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; hold only, minimum
xqbup qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; as xqup
xqbholdp qb q holdqb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xqholdp
xqbcutp holdqb set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xqholdp
xqbdown qb set vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; as xqdown
xqbholdn qb q stackqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; hold only, minimum
xqbgaten stackqb resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; hold only, minimum

cwq q vss 1f   ; wire estimate
cwqb qb vss 1f   ; wire estimate

* trim decode
* Every well is driven by an inverter, so the deselected wells of xp and xn see the
* same source at code 0. Wells on the nand outputs gave -0.6 to -0.9 mV of offset there.
xtsbp tsb ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xtsbn tsb ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum

xnandp0p1 selp0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnandp0p2 selp0b tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandp0n1 selp0b t0 stackp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandp0n2 stackp0 tsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xselp0p selp0 selp0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; holds a deselected well at vdd
xselp0n selp0 selp0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; holds a selected well at vss against the swing of xp
xaddp0p addp0 selp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xselp0p
xaddp0n addp0 selp0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xselp0n

xnandn0p1 seln0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnandn0p2 seln0b ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandn0n1 seln0b t0 stackn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandn0n2 stackn0 ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xseln0p seln0 seln0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xselp0p
xseln0n seln0 seln0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xselp0n
xaddn0p addn0 seln0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xselp0p
xaddn0n addn0 seln0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xselp0n

xnandp1p1 selp1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnandp1p2 selp1b tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandp1n1 selp1b t1 stackp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandp1n2 stackp1 tsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xselp1p selp1 selp1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xselp0p, one unit a well
xselp1n selp1 selp1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xselp0n, one unit a well
xaddp1p addp1 selp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xselp1p
xaddp1n addp1 selp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xselp1n

xnandn1p1 seln1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnandn1p2 seln1b ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandn1n1 seln1b t1 stackn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandn1n2 stackn1 ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xseln1p seln1 seln1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xselp1p
xseln1n seln1 seln1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xselp1n
xaddn1p addn1 seln1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xselp1p
xaddn1n addn1 seln1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xselp1n

xnandp2p1 selp2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnandp2p2 selp2b tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandp2n1 selp2b t2 stackp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandp2n2 stackp2 tsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xselp2p selp2 selp2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice xselp0p for two units a well
xselp2n selp2 selp2b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; twice xselp0n for two units a well
xaddp2p addp2 selp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xselp2p
xaddp2n addp2 selp2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; as xselp2n

xnandn2p1 seln2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnandn2p2 seln2b ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandn2n1 seln2b t2 stackn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandn2n2 stackn2 ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xseln2p seln2 seln2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xselp2p
xseln2n seln2 seln2b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; as xselp2n
xaddn2p addn2 seln2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; as xselp2p
xaddn2n addn2 seln2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; as xselp2n

xnandp3p1 selp3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnandp3p2 selp3b tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandp3n1 selp3b t3 stackp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandp3n2 stackp3 tsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xselp3p selp3 selp3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; four times xselp0p for four units a well
xselp3n selp3 selp3b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   ; four times xselp0n for four units a well
xaddp3p addp3 selp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; as xselp3p
xaddp3n addp3 selp3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   ; as xselp3n

xnandn3p1 seln3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static level, minimum
xnandn3p2 seln3b ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandn3n1 seln3b t3 stackn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xnandn3n2 stackn3 ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
xseln3p seln3 seln3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; as xselp3p
xseln3n seln3 seln3b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   ; as xselp3n
xaddn3p addn3 seln3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; as xselp3p
xaddn3n addn3 seln3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   ; as xselp3n

* trim bank, ts=0 loads xp and raises the trip point
* Each unit is a pmos with its gate on the integrating node, source and drain on vss and
* its nwell on a select line. Selected, with its well at vss, a unit accumulates and gives
* 0.58 fF with the node at 1.8 V but 0.43 fF at 1 V (tt), so most of its load comes early
* in the integration. A unit moves the trip point about 1.5 times as far at ff as at ss
* and -40 C, against 1.9 times for a linear capacitor. Deselected, with its well at vdd,
* it gives 0.19 to 0.25 fF and cannot invert because its diffusions sit at vss.
* Bits 1 to 3 move half their weight from the far node to the near one, so the total
* load stays the same and the bits add. With added units alone, the four bits summed to
* 8 mV more than full magnitude at tt.
xcapp0 vss xp vss addp0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; one unit, longer than the rest so its step matches a moved unit's
xcapp1 vss xp vss addp1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum unit, about 5 mV at ss and -40 C and 7 mV at ff
xcapp2 vss xp vss addp2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; two units
xcapp3 vss xp vss addp3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; four units
xcutp1 vss xp vss seln1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; held at code 0, released by ts=1 and t1
xcutp2 vss xp vss seln2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xcutp1, two units
xcutp3 vss xp vss seln3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xcutp1, four units
xcapn0 vss xn vss addn0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xcapp0
xcapn1 vss xn vss addn1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xcapp1
xcapn2 vss xn vss addn2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xcapp2
xcapn3 vss xn vss addn3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xcapp3
xcutn1 vss xn vss selp1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; held at code 0, released by ts=0 and t1
xcutn2 vss xn vss selp2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xcutn1, two units
xcutn3 vss xn vss selp3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xcutn1, four units

.ends sampler
