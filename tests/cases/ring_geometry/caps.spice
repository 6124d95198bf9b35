* two ring nets, extracted by Magic
.subckt brring8 ring0 ring1 vdd vss
X0 ring1 ring0 vss vss sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
C0 ring0 vss 1.5f
C1 RING1 vss 2.25fF
C2 ring0 ring1 0.5f
* a comment between card and continuation
C3 ring1 vdd
+ 1.2e-16
C4 vdd vss 9e-15
c5 ring0 xs1_ina 250a
.ends brring8
