* ports in the order of the schematic's .subckt line
.subckt ufp_doubler A A_N OUT B2 B1 B0 VCC2 IBIAS IAUX iovdd iovss vdd vss
X$8 VCC2 \$5 iovss rppd w=1e-05 l=4.355e-06 ps=0 b=0 m=1
X$9 VCC2 \$6 iovss rppd w=1e-05 l=4.355e-06 ps=0 b=0 m=1
X$95 \$5 \$I180 cap_cmim w=3.8625e-05 l=4.6e-06 m=1
X$96 \$5 \$I181 cap_cmim w=1.9285e-05 l=4.6e-06 m=1
X$97 \$5 \$I182 cap_cmim w=9.615e-06 l=4.6e-06 m=1
X$32 \$I180 B2 iovss iovss sg13_hv_nmos w=7.965e-06 l=4.5e-07 as=1.51335e-12
+ ad=1.51335e-12 ps=8.345e-06 pd=8.345e-06 m=36
X$33 iovss B1 \$I181 iovss sg13_hv_nmos w=7.965e-06 l=4.5e-07 as=1.51335e-12
+ ad=1.51335e-12 ps=8.345e-06 pd=8.345e-06 m=18
X$34 \$I182 B0 iovss iovss sg13_hv_nmos w=7.965e-06 l=4.5e-07 as=1.51335e-12
+ ad=1.51335e-12 ps=8.345e-06 pd=8.345e-06 m=9
X$10 iovdd IAUX \$43 iovss sg13_hv_nmos w=1e-05 l=4.5e-07 m=5
X$157 \$9 \$5 \$4 iovss npn13G2 le=9e-07 we=7e-08 Nx=5 m=5
X$158 \$9 \$5 \$4 iovss npn13G2 le=9e-07 we=7e-08 Nx=5 m=5
X$167 \$4 \$6 \$7 iovss npn13G2 le=9e-07 we=7e-08 Nx=5 m=10
X$177 \$5 \$30 \$44 iovss npn13G2 le=9e-07 we=7e-08 Nx=5 m=1
X$101 OUT iovdd dpantenna w=2.778e-05 l=1.26e-06 m=2
Cext_1 \$5 iovss 20f
Cext_2 \$4 \$5 10f
Cext_3 \$5 \$I180 1f
Cext_4 \$4 \$7 5f
Cext_5 \$I181 iovdd 2f
.ENDS ufp_doubler
