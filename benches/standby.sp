reeftx standby: en low with the carriers, reference and data running, code 15
.param vdd=1.8 vpa=0.35
.include fixture.inc

Vdata data_source 0 pulse(0 {vdd} 5n 300p 300p {50n-300p} 100n)
Vcode0 code0_source 0 {vdd}
Vcode1 code1_source 0 {vdd}
Vcode2 code2_source 0 {vdd}
Vcode3 code3_source 0 {vdd}
Ven en_source 0 0

.control
set num_threads=1
save v(vdd) v(vdd_source) i(vvdd) i(vclock_supply) v(ref_clk) v(xdut.clo) v(xdut.chi) v(xdut.xbuf_lo.gate) v(xdut.xbuf_hi.gate)
+ v(xdut.car_sel) v(xdut.g0_0) v(xdut.g3_0)
tran 50p 200n 0 50p

* CORE POWER
* Two whole reference periods, which hold one rise and one fall of data. The sequencer's clock
* buffer is fed through Vclock_supply and is taken out.
let core_power = v(vdd)*(-i(vvdd) - i(vclock_supply))
meas tran core_power_mean avg core_power from=100.15n to=200.15n
let standby_uw = core_power_mean*1e6

* REFERENCE CLOCK
let half = vecmax(v(vdd_source))/2
meas tran ref_clk_first when v(ref_clk)=$&half rise=1 from=100n
meas tran ref_clk_second when v(ref_clk)=$&half rise=2 from=100n
let ref_clk_period_ns = (ref_clk_second - ref_clk_first)*1e9
meas tran ref_clk_high max v(ref_clk) from=100n to=200n
meas tran ref_clk_low min v(ref_clk) from=100n to=200n
let ref_clk_swing_v = ref_clk_high - ref_clk_low

* BUFFERS AT REST
meas tran clo_max max v(xdut.clo) from=100n to=200n
meas tran chi_max max v(xdut.chi) from=100n to=200n
meas tran gate_lo_max max v(xdut.xbuf_lo.gate) from=100n to=200n
meas tran gate_hi_max max v(xdut.xbuf_hi.gate) from=100n to=200n
meas tran car_sel_max max v(xdut.car_sel) from=100n to=200n
meas tran g0_max max v(xdut.g0_0) from=100n to=200n
meas tran g3_max max v(xdut.g3_0) from=100n to=200n
let buffer_out_max_v = max(clo_max, chi_max)
let buffer_gate_max_v = max(gate_lo_max, gate_hi_max)
let gate_standby_max_v = max(g0_max, g3_max)
print standby_uw ref_clk_period_ns ref_clk_swing_v buffer_out_max_v buffer_gate_max_v car_sel_max gate_standby_max_v
.endc
.end
