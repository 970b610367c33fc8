reeftx enable after power-up at code 0: masters come up set, carriers start late, then en rises
.param vdd=1.8 vpa=0.35
.include fixture.inc
.param late=50n

* The head's masters are never written while the carrier is absent, and silicon resolves their
* power-up state by mismatch. Each is forced to 1, the worst state, for the operating point. The
* slaves are left to the operating point, which clears them: forced to 1 against their clears,
* all eight latches drop in the first time step, and the 1 nH ground bond wire lifts vss_core by
* about 0.13 V at ff_cold, which the gates follow against the board ground.
.ic v(xdut.xdrv.master0)={vdd} v(xdut.xdrv.master1)={vdd} v(xdut.xdrv.master2)={vdd} v(xdut.xdrv.master3)={vdd}

Vdata data_source 0 pulse(0 {vdd} 5n 300p 300p {50n-300p} 100n)
Vcode0 code0_source 0 0
Vcode1 code1_source 0 0
Vcode2 code2_source 0 0
Vcode3 code3_source 0 0
Ven en_source 0 pwl(0 0 74.85n 0 75.15n {vdd})

.control
set num_threads=1
save v(vdd_source) v(xdut.g0_0) v(xdut.g1_0) v(xdut.g2_0) v(xdut.g3_0)
tran 50p 120n 0 100p

* gates with en low, and through the first carrier cycles after en rises
meas tran g0_low max v(xdut.g0_0) from=0 to=75n
meas tran g1_low max v(xdut.g1_0) from=0 to=75n
meas tran g2_low max v(xdut.g2_0) from=0 to=75n
meas tran g3_low max v(xdut.g3_0) from=0 to=75n
meas tran g0_enabled max v(xdut.g0_0) from=75n to=120n
meas tran g1_enabled max v(xdut.g1_0) from=75n to=120n
meas tran g2_enabled max v(xdut.g2_0) from=75n to=120n
meas tran g3_enabled max v(xdut.g3_0) from=75n to=120n
let gate_en_low_max_v = max(max(g0_low, g1_low), max(g2_low, g3_low))
let gate_enabled_max_v = max(max(g0_enabled, g1_enabled), max(g2_enabled, g3_enabled))
print gate_en_low_max_v gate_enabled_max_v
.endc
.end
