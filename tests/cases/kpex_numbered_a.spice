* kpex form, one numbering of the inner nets
.subckt cell A B iovss
X$1 A \$6 \$7 iovss npn13G2 le=9e-07 we=7e-08 Nx=5 m=10
X$2 \$7 iovss iovss rppd w=1e-06 l=4.8e-06 ps=0 b=0 m=1
X$3 \$6 B iovss rppd w=1e-06 l=9.85e-06 ps=0 b=0 m=1
Cext_1 A \$6 1.5f
Cext_2 A \$7 2.5f
Cext_3 \$6 \$9 0.3f
Cext_4 \$7 \$8 0.7f
Cext_5 \$8 iovss 4f
Cext_6 \$9 iovss 6f
.ENDS cell
