* sg13_hv nmos drain capacitance with and without the model's outer fringe
vf0 f0 0 dc 0 ac 1
vf1 f1 0 dc 0 ac 1
vn0 n0 0 dc 0 ac 1
vn1 n1 0 dc 0 ac 1

* one finger of ufp_capbank3 as the extraction writes it
xf0 f0 0 0 0 sg13_hv_nmos w=7.965u l=0.45u ad=1.51335p pd=8.345u as=1.51335p ps=8.345u pre_layout=0
xf1 f1 0 0 0 sg13_hv_nmos w=7.965u l=0.45u ad=1.51335p pd=8.345u as=1.51335p ps=8.345u pre_layout=1

* the b2 switch as the schematic writes it, 36 fingers in one device
xn0 n0 0 0 0 sg13_hv_nmos w=286.74u l=0.45u ng=36 pre_layout=0
xn1 n1 0 0 0 sg13_hv_nmos w=286.74u l=0.45u ng=36 pre_layout=1

.control
set num_threads=1
ac lin 1 5e9 5e9
let w = 2 * pi * real(frequency)
let finger_step_ff = (imag(-i(vf1)) - imag(-i(vf0))) / w * 1e15
let device_step_ff = (imag(-i(vn1)) - imag(-i(vn0))) / w * 1e15
print finger_step_ff
print device_step_ff
.endc
.end
