* ufp_capbank3: two units of the bank, for the port order
.subckt ufp_capbank3 B B2 B1 B0 iovss
XC2 B bot2 cap_cmim w=38.625u l=4.6u
XC0 B bot0 cap_cmim w=9.615u l=4.6u
XM2 bot2 B2 iovss iovss sg13_hv_nmos w=286.74u l=0.45u ng=36
XM0 bot0 B0 iovss iovss sg13_hv_nmos w=71.685u l=0.45u ng=9
.ends ufp_capbank3
