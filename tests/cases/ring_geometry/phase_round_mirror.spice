* phase_round.spice with every index moved on by two
.subckt brring8 rst c0 c1 c2 c3 cb0 cb1 cb2 cb3 resp vdd vss
C0 ring2 ring3 0.2f
C1 ring2 vss 0.1a
C2 ring0 xs1_ina 0.7998f
C3 ring1 xb1_mid 0.2f
.ends brring8
