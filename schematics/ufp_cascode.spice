* ufp_cascode: the output slice with Q2's base on the fixed bias VB
.subckt ufp_cascode A A_N OUT B2 B1 B0 VB IBIAS iovdd iovss vdd vss
* input followers
XF1 iovdd A_N A1 iovss npn13G2 Nx=10
XF1N iovdd A A1N iovss npn13G2 Nx=10
XRF1 A1 iovss iovss rppd w=3.2u l=14.56u
XRF1N A1N iovss iovss rppd w=3.2u l=14.56u
XD2 iovdd iovdd C2 iovss npn13G2 Nx=5
XD2N iovdd iovdd C2N iovss npn13G2 Nx=5
XF2 C2 A1 A2 iovss npn13G2 Nx=10
XF2N C2N A1N A2N iovss npn13G2 Nx=10
XRF2 A2 iovss iovss rppd w=5u l=9.995u
XRF2N A2N iovss iovss rppd w=5u l=9.995u

* main switch and stack
XQ1 M A2 E1 iovss npn13G2 Nx=5 m=10
XQ1N M_N A2N E1 iovss npn13G2 Nx=5 m=10
XQ2 OUT B M iovss npn13G2 Nx=5 m=10
XRT iovdd OUT iovss rppd w=40u l=7.44u
XRBL M E1 iovss rppd w=1u l=9.85u
XRBLN M_N E1 iovss rppd w=1u l=9.85u
XQ2N ON VB M_N iovss npn13G2 Nx=5 m=10
XRD iovdd ON iovss rppd w=70u l=3.095u

* upper base held through R_h, with the bank as in the doubler
XRH VB B iovss rppd w=10u l=4.355u
XCB B B2 B1 B0 iovss ufp_capbank3

* tail
XQT1 E1 L1 ET1 iovss npn13G2 Nx=5 m=10
XRE1 ET1 iovss iovss rsil w=2u l=3.31u m=50
XDR1 IBIAS IBIAS NR1 iovss npn13G2 Nx=1
XQR1 NR1 L1 ER1 iovss npn13G2 Nx=1
XRR1 ER1 iovss iovss rsil w=2u l=3.31u
XMH1 iovdd IBIAS L1 iovss sg13_hv_nmos w=50u l=0.45u ng=5
XRL1 L1 iovss iovss rppd w=1u l=7.1u

* pad protection
XDN iovss OUT dantenna w=27.78u l=1.26u m=2
XDP OUT iovdd dpantenna w=27.78u l=1.26u m=2
.ends ufp_cascode
