* a slice without its R_h pair
.subckt ufp_doubler A A_N OUT B2 B1 B0 VCC2 IBIAS IAUX iovdd iovss vdd vss
XQ3 B A1 E3 iovss npn13G2 Nx=5
XQ3N B_N A1N E3 iovss npn13G2 Nx=5
XDR1 IBIAS IBIAS NR1 iovss npn13G2 Nx=1
XQR1 NR1 L1 ER1 iovss npn13G2 Nx=1
XRR1 ER1 iovss iovss rsil w=1u l=6.03u
XMH1 iovdd IBIAS L1 iovss sg13_hv_nmos w=50u l=0.45u ng=5
XRL1 L1 iovss iovss rppd w=1u l=7.1u
XDR3 IAUX IAUX NR3 iovss npn13G2 Nx=2
XQR3 NR3 L3 ER3 iovss npn13G2 Nx=2
XRR3 ER3 iovss iovss rsil w=1u l=6.03u
XMH3 iovdd IAUX L3 iovss sg13_hv_nmos w=50u l=0.45u ng=5
XRL3 L3 iovss iovss rppd w=1u l=7.1u
.ends ufp_doubler
