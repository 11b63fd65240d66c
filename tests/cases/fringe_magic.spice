* ufp_capbank3, extracted by Magic
.subckt ufp_capbank3 B B2 B1 B0 iovss
X0 bot2 B2 iovss iovss sg13_hv_nmos ad=1.51335p pd=8.345u as=1.51335p ps=8.345u w=7.965u l=0.45u pre_layout=0
X2 iovss B2 bot2 iovss sg13_hv_nmos ad=1.51335p pd=8.345u as=1.51335p ps=8.345u w=7.965u l=0.45u pre_layout=0
X14 B bot0 cap_cmim l=4.6u w=9.615u
Cw0 B B0 4.879e-17
.ends ufp_capbank3
