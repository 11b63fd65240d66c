* small slice for the pole model's decks
.subckt ufp_doubler A OUT B2 B1 B0 VCC2 iovss
X0 OUT B M iovss npn13g2 nx=5
X1 M A E1 iovss npn13g2 nx=5
X2 VCC2 B iovss rppd l=4.355u w=10u
X3 M E1 iovss rppd l=9.85u w=1u
X4 E1 iovss iovss rppd l=4.6u w=10u
X5 B bot2 cap_cmim l=4.6u w=9.615u
X6 bot1 B cap_cmim l=4.6u w=4.8u
X7 bot2 B2 iovss iovss sg13_hv_nmos w=7.965u l=0.45u pre_layout=0
X8 bot1 B1 iovss iovss sg13_hv_nmos w=3.98u l=0.45u pre_layout=0
X9 bot1 B0 iovss iovss sg13_hv_nmos w=1.99u l=0.45u pre_layout=0
C0 B iovss 12.1f
C1 bot2 iovss 0.22f
C2 OUT M 1.7f
.ends ufp_doubler
