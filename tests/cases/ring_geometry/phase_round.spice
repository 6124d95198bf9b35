* four ring nets, phase figures just above and below 0.4 fF
.subckt brring8 rst c0 c1 c2 c3 cb0 cb1 cb2 cb3 resp vdd vss
C0 ring0 ring1 0.2f
C1 ring0 vss 0.1a
C2 ring2 xs3_ina 0.7998f
C3 ring3 xb3_mid 0.2f
.ends brring8
