.SUBCKT ufp_capbank3 B2 B1 B0 B iovss sub!
X$1 B \$2 cap_cmim w=3.8625e-05 l=4.6e-06 m=1
X$2 \$2 B2 iovss sub! sg13_hv_nmos w=7.965e-06 l=4.5e-07
Cext_1 B sub! 4.8645f
.ENDS ufp_capbank3
