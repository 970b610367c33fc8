reeftx predriver block: gate skew at code 15, for the mismatch samples
.param vdd=1.8 vpa=0.35
.param period={1/440e6} start=1n
.param wswitch=2.2                 ; W of the switch unit in its schematic

* SUPPLIES
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vdrive drive 0 {vdd}
Vvpa vpa 0 {vpa}

* CARRIER
* The driver_block stimulus up to its en clear: the kit inverter stands in for the tone select's
* output stage, so car rises at start + k*period.
Vcar_in car_in 0 pulse({vdd} 0 {start} 100p 100p {period/2-100p} {period})
Xcar_drive car_in 0 0 drive drive car sky130_fd_sc_hd__inv_2

* CODE AND ENABLE
* en clears every latch at power-up and rises at 0.6 ns, code 15 throughout.
Vcode0 code0_source 0 {vdd}
Vcode1 code1_source 0 {vdd}
Vcode2 code2_source 0 {vdd}
Vcode3 code3_source 0 {vdd}
Rcode0 code0_source code0 200
Rcode1 code1_source code1 200
Rcode2 code2_source code2 200
Rcode3 code3_source code3 200
Ven en_source 0 pwl(0 0 0.3n 0 0.6n {vdd})
Ren en_source en 200

Xdut vdd 0 car code0 code1 code2 code3 en damp g0_0 g1_0 g1_1 g2_0 g2_1 g2_2 g2_3
+ g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 predriver

* SWITCH GATE LOADS
Xload0_0 vpa g0_0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload1_0 vpa g1_0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload1_1 vpa g1_1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload2_0 vpa g2_0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload2_1 vpa g2_1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload2_2 vpa g2_2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload2_3 vpa g2_3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_0 vpa g3_0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_1 vpa g3_1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_2 vpa g3_2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_3 vpa g3_3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_4 vpa g3_4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_5 vpa g3_5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_6 vpa g3_6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_7 vpa g3_7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(supply) v(car) v(g0_0) v(g1_0) v(g1_1) v(g2_0) v(g2_1) v(g2_2) v(g2_3) v(g3_0) v(g3_1) v(g3_2) v(g3_3) v(g3_4) v(g3_5) v(g3_6) v(g3_7)

* The skew is taken over carrier cycles 3 to 6, whose last gate fall comes by 16.6 ns at ss_cold.
tran 10p 18.5n 0 10p
wrdata driver_skew.dat v(supply) v(car) v(g0_0) v(g1_0) v(g1_1) v(g2_0) v(g2_1) v(g2_2) v(g2_3) v(g3_0) v(g3_1) v(g3_2) v(g3_3) v(g3_4) v(g3_5) v(g3_6) v(g3_7)
.endc
.end
