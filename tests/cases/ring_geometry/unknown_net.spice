* ring1 couples to a net of no known phase
.subckt brring8 ring0 ring1 vdd vss
C0 ring0 vss 1.5f
C1 ring1 vss 2.25f
C2 ring1 x1/a 0.3f
.ends brring8
