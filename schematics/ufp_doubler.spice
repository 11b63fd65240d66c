* ufp_doubler: BV-doubler output slice, OUT follows A
.subckt ufp_doubler A A_N OUT B2 B1 B0 VCC2 IBIAS IAUX iovdd iovss vdd vss
* input followers; the main side takes A_N so that OUT follows A
XF1 iovdd A_N A1 iovss npn13G2 Nx=10
XF1N iovdd A A1N iovss npn13G2 Nx=10
XRF1 A1 iovss iovss rppd w=3.2u l=14.56u
XRF1N A1N iovss iovss rppd w=3.2u l=14.56u
* a diode in each second follower's collector keeps its V_CE near one V_BE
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

* bleeds hold M and M_N when their switch is off
XRBL M E1 iovss rppd w=1u l=9.85u
XRBLN M_N E1 iovss rppd w=1u l=9.85u
* holds E1 near half of M while the tail has no current
XRK1 E1 iovss iovss rppd w=1u l=4.8u

* partner stack: fixed base at VCC2 and a 12.5 ohm dummy load
XQ2N ON VCC2 M_N iovss npn13G2 Nx=5 m=10
XRD iovdd ON iovss rppd w=70u l=3.095u

* auxiliary switch; the partner's R_h keeps the VCC2 current constant
XQ3 B A1 E3 iovss npn13G2 Nx=5
XQ3N B_N A1N E3 iovss npn13G2 Nx=5
XRH VCC2 B iovss rppd w=10u l=4.355u
XRHN VCC2 B_N iovss rppd w=10u l=4.355u
XCB B B2 B1 B0 iovss ufp_capbank3

* tails
XQT1 E1 L1 ET1 iovss npn13G2 Nx=5 m=10
XRE1 ET1 iovss iovss rsil w=2u l=3.31u m=50
* the diode keeps the auxiliary tail's V_CE a V_BE under E3, and the resistor keeps it there without IAUX
XD3 E3 E3 C3 iovss npn13G2 Nx=5
XRK3 C3 iovss iovss rppd w=1u l=19.2u
XQT3 C3 L3 ET3 iovss npn13G2 Nx=10
XRE3 ET3 iovss iovss rsil w=2u l=3.31u m=5

* tail references; the diodes in series keep each reference's V_CE near the helper's V_GS
XDR1 IBIAS IBIAS NR1 iovss npn13G2 Nx=1
XQR1 NR1 L1 ER1 iovss npn13G2 Nx=1
XRR1 ER1 iovss iovss rsil w=2u l=3.31u
XMH1 iovdd IBIAS L1 iovss sg13_hv_nmos w=50u l=0.45u ng=5
XRL1 L1 iovss iovss rppd w=1u l=7.1u
XDR3 IAUX IAUX NR3 iovss npn13G2 Nx=2
XQR3 NR3 L3 ER3 iovss npn13G2 Nx=2
XRR3 ER3 iovss iovss rsil w=2u l=3.31u
XMH3 iovdd IAUX L3 iovss sg13_hv_nmos w=50u l=0.45u ng=5
XRL3 L3 iovss iovss rppd w=1u l=7.1u

* pad protection
XDN iovss OUT dantenna w=27.78u l=1.26u m=2
XDP OUT iovdd dpantenna w=27.78u l=1.26u m=2
.ends ufp_doubler
