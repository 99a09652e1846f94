.subckt bias iref vbn vbp vdd vss

* nmos reference
xrg iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=8.5   ; joins gate to drain, about 9 kOhm and no dc current
xmn1 iref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; reference diode, carries iref

* pmos reference
xmn2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; copies iref into the pmos diode
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; reference diode, 10 uA

.ends bias
