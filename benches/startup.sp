reeftx start-up: core supply ramp with carriers running, then carriers 250 ns late, then en rising with the supply up, code 15
.param vdd=1.8 vpa=0.35
.include fixture.inc
.param supply_start=0 ramp=100n
* en follows the ramp, from 1 ps so that the PWL's time points increase
.param en_start=1p en_rise=100n

Vdata data_source 0 pulse(0 {vdd} 5n 300p 300p {50n-300p} 100n)
Vcode0 code0_source 0 pwl(0 0 100n {vdd})
Vcode1 code1_source 0 pwl(0 0 100n {vdd})
Vcode2 code2_source 0 pwl(0 0 100n {vdd})
Vcode3 code3_source 0 pwl(0 0 100n {vdd})
Ven en_source 0 pwl(0 0 {en_start} 0 {en_start + en_rise} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd_source) v(en_source) v(xdut.clo) v(xdut.chi) v(car_lo_source) v(xdut.g0_0) v(xdut.g1_0) v(xdut.g2_0) v(xdut.g3_0)

* Each record ends at least 25 good periods after the buffers have settled at the slowest corner
* (about 110, 266 and 105 ns at ss_cold and ss_hot), for the 20 that the measurement needs.

* carriers running from the start
tran 20p 200n 0 50p
let out_lo = v(xdut.clo)
let out_hi = v(xdut.chi)
let g0 = v(xdut.g0_0)
let g1 = v(xdut.g1_0)
let g2 = v(xdut.g2_0)
let g3 = v(xdut.g3_0)
wrdata startup_running.dat v(vdd_source) v(car_lo_source) out_lo out_hi g0 g1 g2 g3

* carriers 250 ns late
* Only the reference and data pins switch for the first 250 ns, so this case takes a 100 ps step.
alterparam late=250n
reset
tran 20p 340n 0 100p
let out_lo = v(xdut.clo)
let out_hi = v(xdut.chi)
let g0 = v(xdut.g0_0)
let g1 = v(xdut.g1_0)
let g2 = v(xdut.g2_0)
let g3 = v(xdut.g3_0)
wrdata startup_late.dat v(vdd_source) v(car_lo_source) out_lo out_hi g0 g1 g2 g3

* supply up and carriers running from the start, en rising after 60 ns
alterparam late=0
alterparam supply_start=1
alterparam ramp=1p
alterparam en_start=60n
alterparam en_rise=300p
reset
tran 20p 170n 0 50p
let out_lo = v(xdut.clo)
let out_hi = v(xdut.chi)
let g0 = v(xdut.g0_0)
let g1 = v(xdut.g1_0)
let g2 = v(xdut.g2_0)
let g3 = v(xdut.g3_0)
wrdata startup_enable.dat v(vdd_source) v(en_source) out_lo out_hi g0 g1 g2 g3
.endc
.end
