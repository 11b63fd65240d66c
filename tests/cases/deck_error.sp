* a deck that names a model the kit does not have
vd d 0 dc 0 ac 1
x0 d 0 0 0 sg13_xx_nmos w=1u l=0.45u
.control
ac lin 1 5e9 5e9
print i(vd)
.endc
.end
