* two abutting ufp_capbank3 under the ring rails: capacitance at node B of each slice
.param vbias=2.4

vcc iovdd 0 {vcc}
vcore vdd 0 {vdd}
vb0 b0 0 dc {vbias} ac 1
vm0 m0 0 dc {vbias} ac 1
vb7 b7 0 dc {vbias} ac 1
vm7 m7 0 dc {vbias} ac 1

* ports: B_a B2_a B1_a B0_a B_b B2_b B1_b B0_b iovss_bank iovdd iovss vdd vss
xoff b0 0 0 0 m0 0 0 0 0 iovdd 0 vdd 0 ufp_capbank3_ring2
xon b7 iovdd iovdd iovdd m7 iovdd iovdd iovdd 0 iovdd 0 vdd 0 ufp_capbank3_ring2

.control
set num_threads=1
ac lin 1 5e9 5e9
let w = 2 * pi * real(frequency)
let c_a_code0_ff = imag(-i(vb0)) / w * 1e15
let c_b_code0_ff = imag(-i(vm0)) / w * 1e15
let c_a_code7_ff = imag(-i(vb7)) / w * 1e15
let c_b_code7_ff = imag(-i(vm7)) / w * 1e15
print c_a_code0_ff
print c_b_code0_ff
print c_a_code7_ff
print c_b_code7_ff
.endc
.end
