* Stage netlist with one device line cut short.
.subckt brstage in out rst c cb vdd vss
XMPA_RST  xa  rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.15
XMPA_IN   out ina
XMPA_HOLD ina c   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPA_TG   ina cb  in  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNA_TG   ina c   in  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA_IN   out ina fa  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA_RST  out rst fa  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA_FOOT fa  c   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB_RST  xb  rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.15
XMPB_IN   out inb xb  vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.15
XMPB_HOLD inb cb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB_TG   inb c   in  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNB_TG   inb cb  in  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB_IN   out inb fb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB_RST  out rst fb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB_FOOT fb  cb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends brstage
