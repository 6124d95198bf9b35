* value with two decimal points
.subckt brring8 ring0 ring1 vdd vss
C0 ring0 vss 1.5f
C1 ring1 vss 2.2.5f
.ends brring8
