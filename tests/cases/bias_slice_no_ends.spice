* a slice whose subckt is never closed
.subckt ufp_doubler A A_N OUT B2 B1 B0 VCC2 IBIAS IAUX iovdd iovss vdd vss
XDR1 IBIAS IBIAS NR1 iovss npn13G2 Nx=1
