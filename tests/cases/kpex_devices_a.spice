* kpex form, one order of two cap_cmim on one top plate
.subckt cell A B C iovss
X$1 A B cap_cmim w=3.8625e-05 l=4.6e-06 m=1
X$2 A iovss rppd w=1e-06 l=4.8e-06 ps=0 b=0 m=1
X$3 A C cap_cmim w=9.615e-06 l=4.6e-06 m=1
Cext_1 A B 1.5f
Cext_2 A C 2.5f
.ENDS cell
