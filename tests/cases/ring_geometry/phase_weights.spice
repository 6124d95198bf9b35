* four ring nets, one coupling capacitor of each phase class
.subckt brring8 rst c0 c1 c2 c3 cb0 cb1 cb2 cb3 resp vdd vss
C0 ring0 ring1 0.1f
C1 ring0 ring2 0.2f
C2 ring0 load3 0.3f
C3 ring0 resp 0.4f
C4 ring0 xb0_mid 0.5f
C5 ring0 xs0_ina 0.6f
C6 ring0 xs1_inb 0.7f
C7 ring0 xs0_fa 0.8f
C8 ring0 xs1_fb 0.9f
C9 ring0 vdd 1f
C10 ring0 vss 1.1f
C11 ring0 net_1_2_3 1.2f
C12 ring0 ring0 5f
C13 RING1 RST 10a
C14 ring1 c1 0.02f
C15 ring1 cb2 0.04f
C16 ring1 xs1_xa 0.08f
C17 ring2 dummy0 0.01f
C18 ring2 xds1_ina 0.02f
C19 ring2 xdb0_mid 0.04f
C20 ring2 0 0.08f
C21 ring3 xs0_inb 0.3f
C22 ring3 xb0_mid 0.5f
C23 ring3 resp 0.7f
C24 ring3 xs0_fb 0.9f
C25 xs0_ina xs0_fa 3f
.ends brring8
