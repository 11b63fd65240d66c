* a bank netlist whose only capacitor misses node B and the bottom plate
.subckt bank B B0 iovss
X0 bot0 B0 iovss iovss sg13_hv_nmos w=1u l=0.45u pre_layout=0
X3 B bot0 cap_cmim l=4.6u w=9.615u
C8 B0 iovss 9f
.ends bank
