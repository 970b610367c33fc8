reeftx selected carrier stopping high at code 15: drain peak when the switch releases
.param vdd=1.8 vpa=0.35 tone=0 en_drop=0
.include ../benches/fixture.inc

* The selected carrier stops in the middle of its high half after 100 ns, once the PA has settled.
* The fixture's pulse source cannot stop, so its pin is held at the high level through a 1 ohm
* switch from that moment. The 1 kohm source resistor then moves the pin by under 1 mV.
.param stop_lo={tref + 50p + 42*plo + plo/4}
.param stop_hi={tref + skew + 50p + 44*phi + phi/4}
.param stop_at={tone > 0.5 ? stop_hi : stop_lo}
.param never=1
Vhold hold 0 0.8
Vstop_lo stop_lo 0 pwl(0 0 {tone > 0.5 ? never : stop_lo} 0 {(tone > 0.5 ? never : stop_lo) + 20p} 1)
Vstop_hi stop_hi 0 pwl(0 0 {tone > 0.5 ? stop_hi : never} 0 {(tone > 0.5 ? stop_hi : never) + 20p} 1)
Shold_lo car_lo hold stop_lo 0 hold_switch
Shold_hi car_hi hold stop_hi 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* data on the tone, code 15, en high or falling one reference period after the stop
Vdata data_source 0 {tone*vdd}
Vcode0 code0_source 0 {vdd}
Vcode1 code1_source 0 {vdd}
Vcode2 code2_source 0 {vdd}
Vcode3 code3_source 0 {vdd}
Ven en_source 0 pwl(0 {vdd} {stop_at + 50n + (1 - en_drop)*never} {vdd} {stop_at + 50.3n + (1 - en_drop)*never} 0)

.control
set num_threads=1
save v(drain) v(vdd_source) v(en_source) v(stop_lo) v(stop_hi) v(xdut.g3_0) v(xdut.g0_0)
tran 10p 1.1u 90n 20p
let half = vecmax(v(vdd_source))/2
let stop = v(stop_lo) + v(stop_hi)
meas tran stop_time when stop=0.5 rise=1

* normal peak in the cycles before the stop, then the peak after it
meas tran drain_peak_before_v max v(drain) from=90n to=$&stop_time
meas tran drain_peak_stopped_v max v(drain) from=$&stop_time to=1.1u
meas tran drain_peak_time max_at v(drain) from=$&stop_time to=1.1u

* the switch releases when the gate falls through half supply
meas tran gate_fall when v(xdut.g3_0)=$&half fall=1 from=$&stop_time
let release_ns = (gate_fall - stop_time)*1e9
let peak_after_stop_ns = (drain_peak_time - stop_time)*1e9

* every gate low over the last 100 ns
meas tran g0_end max v(xdut.g0_0) from=1u to=1.1u
meas tran g3_end max v(xdut.g3_0) from=1u to=1.1u
let gate_end_v = max(g0_end, g3_end)
print release_ns peak_after_stop_ns gate_end_v
.endc
.end
