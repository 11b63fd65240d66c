* a deck that prints a vector it never made
vd d 0 dc 0 ac 1
r1 d 0 1k
.control
ac lin 1 5e9 5e9
print c_code0_ff
.endc
.end
