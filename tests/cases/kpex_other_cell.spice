.SUBCKT ufp_bias VCC2 IBIAS IAUX RREF iovdd iovss
R1 VCC2 IBIAS 1k
.ENDS ufp_bias
