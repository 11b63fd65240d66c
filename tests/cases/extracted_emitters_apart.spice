* ufp_doubler, extracted by Magic
.subckt ufp_doubler A A_N OUT B2 B1 B0 VCC2 IBIAS IAUX iovdd iovss vdd vss
X0 OUT B M iovss npn13g2 nx=5
X1 M A2 E1 iovss npn13g2 nx=5
X2 OUT B M_2 iovss npn13g2 nx=5
X3 M A2 E1 iovss npn13g2 nx=5
X4 iovdd A_N A1 iovss npn13g2 nx=10
X5 iovdd A1 A2 iovss npn13g2 nx=10
X6 IBIAS IBIAS iovss iovss npn13g2 nx=1
X7 IAUX IAUX iovss iovss npn13g2 nx=1
X8 iovdd OUT iovss rppd l=7.44u w=40u
X9 A1 iovss iovss rppd l=14.56u w=3.2u
X10 A2 iovss iovss rppd l=9.995u w=5u
X11 M E1 iovss rppd l=9.85u w=1u
X12 E1 iovss iovss rppd l=4.6u w=10u
X13 VCC2 B iovss rppd l=4.355u w=10u
X14 B xcb_bot0 cap_cmim l=4.6u w=9.615u
X15 xcb_bot0 B0 iovss iovss sg13_hv_nmos ad=1.51335p pd=8.345u as=1.51335p ps=8.345u w=7.965u l=0.45u pre_layout=0
Cw0 B iovss 1.21e-14
Cw1 M iovss 3.1e-15
Cw2 OUT M 1.7e-15
Cw3 xcb_bot0 iovss 2.2e-16
Rfloat0 net_0_126_m4 0 1e15
.ends ufp_doubler
