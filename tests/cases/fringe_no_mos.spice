* a netlist with no MOS
.subckt ufp_capbank3 B B2 B1 B0 iovss
X14 B bot0 cap_cmim l=4.6u w=9.615u
.ends ufp_capbank3
