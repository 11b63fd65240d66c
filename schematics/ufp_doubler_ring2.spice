* two ufp_doubler slices side by side under the ring rails, the second mirrored
.subckt ufp_doubler_ring2 A_a A_N_a OUT_a B2_a B1_a B0_a VCC2_a IBIAS_a IAUX_a A_b A_N_b OUT_b B2_b B1_b B0_b
+ VCC2_b IBIAS_b IAUX_b iovdd iovss vdd vss
Xa A_a A_N_a OUT_a B2_a B1_a B0_a VCC2_a IBIAS_a IAUX_a iovdd iovss vdd vss ufp_doubler
Xb A_b A_N_b OUT_b B2_b B1_b B0_b VCC2_b IBIAS_b IAUX_b iovdd iovss vdd vss ufp_doubler
.ends ufp_doubler_ring2
