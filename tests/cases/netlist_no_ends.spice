* a subckt that is never closed
.subckt ufp_doubler A OUT
XQ1 OUT A 0 0 npn13G2 Nx=10
