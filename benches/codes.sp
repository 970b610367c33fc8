reeftx power code sweep: codes 0 to 15, each held for one bit of each tone
.param vdd=1.8 vpa=0.35
.include fixture.inc

* data alternates at every reference edge, so each code sees a 420 MHz bit and then a 440 MHz bit
Vdata data_source 0 pulse(0 {vdd} 55n 300p 300p {50n-300p} 100n)
Ven en_source 0 {vdd}

* Code k reaches half supply 0.30 + 0.17(k-1) ns after the reference edge at (2k-1)*50 ns, so the
* fifteen steps sweep one whole carrier period of arrival times, as from a register on ref_clk.
Vcode0 code0_source 0 pwl(0 0 50.30n 0 50.60n {vdd} 150.47n {vdd} 150.77n 0 250.64n 0 250.94n {vdd}
+ 350.81n {vdd} 351.11n 0 450.98n 0 451.28n {vdd} 551.15n {vdd} 551.45n 0 651.32n 0 651.62n {vdd}
+ 751.49n {vdd} 751.79n 0 851.66n 0 851.96n {vdd} 951.83n {vdd} 952.13n 0 1052.00n 0 1052.30n {vdd}
+ 1152.17n {vdd} 1152.47n 0 1252.34n 0 1252.64n {vdd} 1352.51n {vdd} 1352.81n 0 1452.68n 0 1452.98n {vdd})
Vcode1 code1_source 0 pwl(0 0 150.47n 0 150.77n {vdd} 350.81n {vdd} 351.11n 0 551.15n 0 551.45n {vdd}
+ 751.49n {vdd} 751.79n 0 951.83n 0 952.13n {vdd} 1152.17n {vdd} 1152.47n 0 1352.51n 0 1352.81n {vdd})
Vcode2 code2_source 0 pwl(0 0 350.81n 0 351.11n {vdd} 751.49n {vdd} 751.79n 0 1152.17n 0 1152.47n {vdd})
Vcode3 code3_source 0 pwl(0 0 751.49n 0 751.79n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) v(ref_source) v(data_source) v(vdd_source) v(code0_source) v(code1_source) v(code2_source) v(code3_source) v(xdut.g0_0) v(xdut.g1_0) v(xdut.g2_0) v(xdut.g3_0)
tran 50p 1553n 0 50p
let g0 = v(xdut.g0_0)
let g1 = v(xdut.g1_0)
let g2 = v(xdut.g2_0)
let g3 = v(xdut.g3_0)
wrdata codes.dat v(ant) v(ref_source) v(data_source) v(vdd_source) v(code0_source) v(code1_source) v(code2_source) v(code3_source) g0 g1 g2 g3
.endc
.end
