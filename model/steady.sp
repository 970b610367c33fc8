reeftx steady tone at code 15 for the model bench, short settle
.param vdd=1.8 vpa=0.35 tone=0
.include ../benches/fixture.inc

* 50 ns of settle, then 10 whole cycles, as the settling run of the model notes allows
Vdata data_source 0 {tone*vdd}
Vcode0 code0_source 0 {vdd}
Vcode1 code1_source 0 {vdd}
Vcode2 code2_source 0 {vdd}
Vcode3 code3_source 0 {vdd}
Ven en_source 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) v(drain) v(xdut.g3_0) v(vpa_source) i(vvpa) v(vdd_core) v(vss_core)
tran 25p 75n 45n 25p
let gate = v(xdut.g3_0)
let supply = v(vdd_core) - v(vss_core)
wrdata steady.dat v(ant) v(drain) gate v(vpa_source) i(vvpa) supply
.endc
.end
