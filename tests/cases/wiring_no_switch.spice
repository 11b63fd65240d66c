* a bank netlist with its switches missing
.subckt bank B B0 iovss
X3 B bot0 cap_cmim l=4.6u w=9.615u
C0 B iovss 6f
C4 bot0 iovss 1e-14
.ends bank
