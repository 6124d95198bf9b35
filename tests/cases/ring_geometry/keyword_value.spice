* value given as c=
.subckt brring8 ring0 ring1 vdd vss
C0 ring0 vss 1.5f
C1 ring1 vss c=2.25f
.ends brring8
