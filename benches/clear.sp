reeftx enable dropped in the middle of a gate pulse at code 15: drain peak at release
.param vdd=1.8 vpa=0.35 tone=0
.include fixture.inc

* The gates of the first carrier cycle after 100 ns are high from about 100.8 to 102.0 ns at tt, and
* en falls through half supply at 101.1 ns, near the middle of that pulse. en low gates the carrier
* trunk and raises damp at once, so the running pulse ends there with the soft cap's damping switch
* turning on, and the head's latches clear.
Vdata data_source 0 {tone*vdd}
Vcode0 code0_source 0 {vdd}
Vcode1 code1_source 0 {vdd}
Vcode2 code2_source 0 {vdd}
Vcode3 code3_source 0 {vdd}
Ven en_source 0 pwl(0 {vdd} 100.95n {vdd} 101.25n 0)

.control
set num_threads=1
save v(drain) v(vdd_source) v(en_source) v(xdut.g0_0) v(xdut.g1_0) v(xdut.g2_0) v(xdut.g3_0)
tran 25p 114n 95n 25p
let half = vecmax(v(vdd_source))/2

* normal peak in the cycles before, and the peak after the clear
meas tran drain_peak_before_v max v(drain) from=95n to=100.8n
meas tran drain_peak_clear_v max v(drain) from=100.8n to=114n

* the last gate pulse, against the carrier period before the clear
meas tran cycle_start when v(xdut.g3_0)=$&half rise=1 from=96n
meas tran cycle_end when v(xdut.g3_0)=$&half rise=2 from=96n
meas tran gate_rise when v(xdut.g3_0)=$&half rise=last
meas tran gate_fall when v(xdut.g3_0)=$&half fall=last
let clear_pulse_pct = (gate_fall - gate_rise)/(cycle_end - cycle_start)*100

* every gate stays low from two carrier periods after en falls
meas tran g0_after max v(xdut.g0_0) from=106.2n to=114n
meas tran g1_after max v(xdut.g1_0) from=106.2n to=114n
meas tran g2_after max v(xdut.g2_0) from=106.2n to=114n
meas tran g3_after max v(xdut.g3_0) from=106.2n to=114n
let gate_after_clear_v = max(max(g0_after, g1_after), max(g2_after, g3_after))
print clear_pulse_pct gate_after_clear_v
.endc
.end
