* ufp_capbank3 capacitance at node B for codes 0 to 7
.param vbias=2.4

vb0 b0 0 dc {vbias} ac 1
vb1 b1 0 dc {vbias} ac 1
vb2 b2 0 dc {vbias} ac 1
vb3 b3 0 dc {vbias} ac 1
vb4 b4 0 dc {vbias} ac 1
vb5 b5 0 dc {vbias} ac 1
vb6 b6 0 dc {vbias} ac 1
vb7 b7 0 dc {vbias} ac 1
vgate on 0 dc {vcc}

* code bits B2 B1 B0
x0 b0 0 0 0 0 ufp_capbank3
x1 b1 0 0 on 0 ufp_capbank3
x2 b2 0 on 0 0 ufp_capbank3
x3 b3 0 on on 0 ufp_capbank3
x4 b4 on 0 0 0 ufp_capbank3
x5 b5 on 0 on 0 ufp_capbank3
x6 b6 on on 0 0 ufp_capbank3
x7 b7 on on on 0 ufp_capbank3

.control
set num_threads=1
ac lin 1 5e9 5e9
let w = 2 * pi * real(frequency)
let c_code0_ff = imag(-i(vb0)) / w * 1e15
let c_code1_ff = imag(-i(vb1)) / w * 1e15
let c_code2_ff = imag(-i(vb2)) / w * 1e15
let c_code3_ff = imag(-i(vb3)) / w * 1e15
let c_code4_ff = imag(-i(vb4)) / w * 1e15
let c_code5_ff = imag(-i(vb5)) / w * 1e15
let c_code6_ff = imag(-i(vb6)) / w * 1e15
let c_code7_ff = imag(-i(vb7)) / w * 1e15
* every switch on: the bank is one series R C, whose time constant is R_on C
let z7 = 1 / (-i(vb7))
let bank_tau_ps = -real(z7) / (w * imag(z7)) * 1e12
print c_code0_ff
print c_code1_ff
print c_code2_ff
print c_code3_ff
print c_code4_ff
print c_code5_ff
print c_code6_ff
print c_code7_ff
print bank_tau_ps
.endc
.end
