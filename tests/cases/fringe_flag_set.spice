* a MOS whose fringe is already kept
.subckt ufp_capbank3 B B2 B1 B0 iovss
X0 bot2 B2 iovss iovss sg13_hv_nmos w=7.965u l=0.45u pre_layout=1
.ends ufp_capbank3
