reeftx code steps at the sequencer's arrival time: 7 and 8 alternating, both tones
.param vdd=1.8 vpa=0.35 code_delay=0.6n
.include fixture.inc

* Each step reaches half supply code_delay after a reference edge, as a code from a register
* clocked by ref_clk does. The data changes every 100 ns, so each tone takes a step up (7 to 8)
* and a step down (8 to 7): 440 MHz at 50 and 100 ns, 420 MHz at 150 and 200 ns.
Vdata data_source 0 pulse(0 {vdd} 5n 300p 300p {100n-300p} 200n)
Vcode0 code0_source 0 pulse({vdd} 0 {50n+code_delay} 300p 300p {50n-300p} 100n)
Vcode1 code1_source 0 pulse({vdd} 0 {50n+code_delay} 300p 300p {50n-300p} 100n)
Vcode2 code2_source 0 pulse({vdd} 0 {50n+code_delay} 300p 300p {50n-300p} 100n)
Vcode3 code3_source 0 pulse(0 {vdd} {50n+code_delay} 300p 300p {50n-300p} 100n)
Ven en_source 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_source) v(data_source) v(vdd_source) v(code0_source) v(code1_source) v(code2_source) v(code3_source) v(xdut.g0_0) v(xdut.g1_0) v(xdut.g2_0) v(xdut.g3_0)
tran 25p 215n 40n 25p
let g0 = v(xdut.g0_0)
let g1 = v(xdut.g1_0)
let g2 = v(xdut.g2_0)
let g3 = v(xdut.g3_0)
wrdata codestep.dat v(ref_source) v(data_source) v(vdd_source) v(code0_source) v(code1_source) v(code2_source) v(code3_source) g0 g1 g2 g3
.endc
.end
