* brstage, extracted by Magic
.subckt brstage in out rst c cb vdd vss
X0 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=1.5 pd=4.5 as=3.0 ps=6.0 w=1.0 l=0.15
X1 mid in out vss sky130_fd_pr__nfet_01v8 ad=2.0 pd=5.0 as=1.049 ps=4.0 w=0.42 l=0.15
X2 vss rst mid vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0
+ as=2.0 ps=5.0 w=0.42 l=0.15
C0 out vss 1.2e-16
C1 in mid 3.0e-17
.ends brstage
