* sg13_hv nmos switch: on-resistance times width, and off drain capacitance per width
vg g 0 {vcc}
vd d 0 dc 0 ac 1
xon d g 0 0 sg13_hv_nmos w=10u l=0.45u ng=1

vd2 d2 0 dc 0 ac 1
xoff d2 0 0 0 sg13_hv_nmos w=10u l=0.45u ng=10

.control
set num_threads=1
ac lin 1 5e9 5e9
let ron_width_ohm_um = real(1 / (-i(vd))) * 10
let drain_ff_per_um = imag(-i(vd2)) / (2 * pi * real(frequency)) * 1e15 / 10
print ron_width_ohm_um
print drain_ff_per_um
.endc
.end
