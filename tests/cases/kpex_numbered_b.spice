* kpex form, the same circuit with its inner nets numbered the other way
.subckt cell A B iovss
X$1 A \$7 \$6 iovss npn13G2 le=9e-07 we=7e-08 Nx=5 m=10
X$2 \$6 iovss iovss rppd w=1e-06 l=4.8e-06 ps=0 b=0 m=1
X$3 \$7 B iovss rppd w=1e-06 l=9.85e-06 ps=0 b=0 m=1
Cext_1 A \$6 2.5f
Cext_2 A \$7 1.5f
Cext_3 \$6 \$9 0.7f
Cext_4 \$7 \$8 0.3f
Cext_5 \$8 iovss 6f
Cext_6 \$9 iovss 4f
.ENDS cell
