reeftx steady tone at code 15: output power, drain efficiency, second harmonic
.param vdd=1.8 vpa=0.35 tone=0 code=15
.include fixture.inc

* data held on the tone, code pins from the code's bits
Vdata data_source 0 {tone*vdd}
Vcode0 code0_source 0 {vdd*(code - 2*floor(code/2))}
Vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode2 code2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode3 code3_source 0 {vdd*floor(code/8)}
Ven en_source 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) v(drain) v(xdut.g3_0) v(vpa_source) i(vvpa) v(vdd_core) v(vss_core)
tran 25p 150n 95n 25p
let gate = v(xdut.g3_0)
let supply = v(vdd_core) - v(vss_core)
wrdata pa.dat v(ant) v(drain) gate v(vpa_source) i(vvpa) supply
.endc
.end
