* the slice's IBIAS reference alone: diode, transistor and emitter resistor, the base held by a source
vib ibias 0 dc 1.74
xdr1 ibias ibias nr1 0 npn13G2 Nx=1
xqr1 nr1 l1 er1 0 npn13G2 Nx=1
vl1 l1 0 dc 0.81
rr1 er1 0 18.77
.nodeset v(xdr1.t)=0
.nodeset v(xqr1.t)=0
