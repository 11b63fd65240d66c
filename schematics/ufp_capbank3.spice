* ufp_capbank3: 3-bit switched cap_cmim bank at node B
.subckt ufp_capbank3 B B2 B1 B0 iovss
XC2 B bot2 cap_cmim w=38.625u l=4.6u
XC1 B bot1 cap_cmim w=19.285u l=4.6u
XC0 B bot0 cap_cmim w=9.615u l=4.6u
XM2 bot2 B2 iovss iovss sg13_hv_nmos w=286.74u l=0.45u ng=36
XM1 bot1 B1 iovss iovss sg13_hv_nmos w=143.37u l=0.45u ng=18
XM0 bot0 B0 iovss iovss sg13_hv_nmos w=71.685u l=0.45u ng=9
.ends ufp_capbank3
