reeftx tone change at data edges, code 15
.param vdd=1.8 vpa=0.35
.include fixture.inc

* data 0 -> 1 sampled at 50 ns, 1 -> 0 at 100 ns
Vdata data_source 0 pwl(0 0 5n 0 5.3n {vdd} 55n {vdd} 55.3n 0)
Vcode0 code0_source 0 {vdd}
Vcode1 code1_source 0 {vdd}
Vcode2 code2_source 0 {vdd}
Vcode3 code3_source 0 {vdd}
Ven en_source 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) v(drain) v(ref_source) v(data_source) v(vdd_source) v(xdut.xsel.sel) v(xdut.xsel.sel_b) v(xdut.clo) v(xdut.chi) v(xdut.g0_0) v(xdut.g1_0) v(xdut.g2_0) v(xdut.g3_0)
* The last window read, the third antenna cycle after the second edge, ends by 109 ns at ss_cold.
tran 25p 114n 0 25p
let sel = v(xdut.xsel.sel)
let sel_b = v(xdut.xsel.sel_b)
let car_lo = v(xdut.clo)
let car_hi = v(xdut.chi)
let g0 = v(xdut.g0_0)
let g1 = v(xdut.g1_0)
let g2 = v(xdut.g2_0)
let g3 = v(xdut.g3_0)
wrdata edge.dat v(ant) v(drain) v(ref_source) v(data_source) v(vdd_source) sel sel_b car_lo car_hi g0 g1 g2 g3
.endc
.end
