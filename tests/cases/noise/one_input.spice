* Test input: a stage whose only device on ina is the NMOS.
.subckt brstage in out rst c cb vdd vss
X1 out ina vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends brstage
