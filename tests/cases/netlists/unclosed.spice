* Stage netlist cut short: the subcircuit is never closed.
.subckt brstage in out rst c cb vdd vss
XMPA_RST  xa  rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.15
XMPA_IN   out ina xa  vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.15
