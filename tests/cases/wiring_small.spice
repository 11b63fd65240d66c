* two-bit bank for the wiring reader
.subckt bank B B2 B0 iovss
X0 bot0 B0 iovss iovss sg13_hv_nmos w=1u l=0.45u pre_layout=0
X1 iovss B0 bot0 iovss sg13_hv_nmos w=1u l=0.45u pre_layout=0
X2 bot2 B2 iovss iovss sg13_hv_nmos w=1u l=0.45u pre_layout=0
X3 B bot0 cap_cmim l=4.6u w=9.615u
X4 B bot2 cap_cmim l=4.6u w=9.615u
C0 B iovss 6f
C1 B B2 0.5f
C2 B bot0 1e-15
C3 bot2 B 3f
C4 bot0 iovss 1e-14
C5 B0 bot0 2f
C6 bot2 iovss 30f
C7 bot0 bot2 7f
C8 B0 iovss 9f
.ends bank
