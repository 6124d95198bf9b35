* a stage input of a fifth stage in a ring of four
.subckt brring8 rst c0 c1 c2 c3 cb0 cb1 cb2 cb3 resp vdd vss
C0 ring0 ring1 0.2f
C1 ring2 ring3 0.2f
C2 ring3 xs4_ina 0.3f
.ends brring8
