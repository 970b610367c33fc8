reeftx power code sweep: code 0 to 15, one step every 70 ns, data toggling
.param vdd=1.8 vpa=0.35
.include fixture.inc

* data alternates at every reference edge
Vdata data_source 0 pulse(0 {vdd} 5n 300p 300p {50n-300p} 100n)

* code k holds from 20 + 70k ns to 90 + 70k ns, so the steps fall at every phase of the carriers
Vcode0 code0_source 0 pulse(0 {vdd} 90n 300p 300p {70n-300p} 140n)
Vcode1 code1_source 0 pulse(0 {vdd} 160n 300p 300p {140n-300p} 280n)
Vcode2 code2_source 0 pulse(0 {vdd} 300n 300p 300p {280n-300p} 560n)
Vcode3 code3_source 0 pulse(0 {vdd} 580n 300p 300p {560n-300p} 1120n)
Ven en_source 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) v(ref_source) v(data_source) v(vdd_source) v(code0_source) v(code1_source) v(code2_source) v(code3_source) v(xdut.g0_0) v(xdut.g1_0) v(xdut.g2_0) v(xdut.g3_0)
tran 20p 1140n 0 20p
let g0 = v(xdut.g0_0)
let g1 = v(xdut.g1_0)
let g2 = v(xdut.g2_0)
let g3 = v(xdut.g3_0)
wrdata codes.dat v(ant) v(ref_source) v(data_source) v(vdd_source) v(code0_source) v(code1_source) v(code2_source) v(code3_source) g0 g1 g2 g3
.endc
.end
