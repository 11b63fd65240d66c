* iovss reaches no device, so the LVS deck drops its pin and kpex keeps it as an inner net
.SUBCKT ufp_capbank3 B2 B1 B0 B
X$1 B \$2 cap_cmim w=3.8625e-05 l=4.6e-06 m=1
X$2 \$2 B2 B0 B1 sg13_hv_nmos w=7.965e-06 l=4.5e-07
Cext_1 \$2 iovss 10.9095f
Cext_2 B iovss 4.8645f
.ENDS ufp_capbank3
