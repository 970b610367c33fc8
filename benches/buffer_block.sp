reeftx carrier buffer at 420 MHz: duty, delay and supply current
.param vdd=1.8
.param plo={1/420e6}

* SUPPLY AND CARRIER SOURCE
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vcar car_source 0 pulse(0 0.8 150p 100p 100p {plo/2-100p} {plo})
Rcar car_source in 1k

Xdut vdd 0 in out vdd carrier_buffer

* tone select input: a gate of the enable's NAND3 and a mux gate with its share of the mux node,
* as a kit MIM of about 7.6 fF, which draws the output stage's current of the select bench's
* 420 MHz buffer at tt
XCload out 0 sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8 MF=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(car_source) v(out) v(supply) i(vsupply)

* The bias loop settles with a time constant of up to 35 ns (ss_hot), so the record starts
* after 160 ns and holds eight cycles.
tran 5p 180n 160n 5p
let supply_current = -i(vsupply)
wrdata buffer_block.dat v(car_source) v(out) v(supply) supply_current
.endc
.end
