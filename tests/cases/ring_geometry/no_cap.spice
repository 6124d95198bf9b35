* ring1 has no capacitor
.subckt brring8 ring0 ring1 vdd vss
C0 ring0 vss 1.5f
C1 vdd vss 9e-15
.ends brring8
