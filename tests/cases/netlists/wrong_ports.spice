* Stage netlist with its ports out of order.
.subckt brstage in out vdd vss rst c cb
XMNA_IN   out in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends brstage
