* geometry test schematic, three devices
.subckt brstage in out rst c cb vdd vss
XM1 out in  mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=1.0 as=2.0 pd=4.0 ps=5.0
XM2 mid rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=2.0 as=1.0 pd=5.0 ps=4.0
XM3 out in  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=3.0 as=1.5 pd=6.0 ps=4.5
.ends brstage
