* two abutting slice frames with the ring rails, a bank in each
.subckt ufp_capbank3_ring2 B_a B2_a B1_a B0_a B_b B2_b B1_b B0_b iovss_bank iovdd iovss vdd vss
Xa B_a B2_a B1_a B0_a iovss_bank ufp_capbank3
Xb B_b B2_b B1_b B0_b iovss_bank ufp_capbank3
.ends ufp_capbank3_ring2
