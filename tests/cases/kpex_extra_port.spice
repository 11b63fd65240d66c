.SUBCKT ufp_capbank3 B2 B1 B0 B iovss B3
X$1 B \$2 cap_cmim w=3.8625e-05 l=4.6e-06 m=1
X$2 \$2 B2 iovss iovss sg13_hv_nmos w=7.965e-06 l=4.5e-07
X$3 \$2 B3 iovss iovss sg13_hv_nmos w=7.965e-06 l=4.5e-07
.ENDS ufp_capbank3
