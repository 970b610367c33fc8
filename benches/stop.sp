reeftx selected carrier stopping high or low at code 15 with en high, then restarting
.param vdd=1.8 vpa=0.35 tone=0 stop=0
.include fixture.inc

* The selected carrier stops after 34 cycles, in the middle of its high half (stop = 0) or of its
* low half (stop = 1), and restarts ten cycles later at the same phase. The fixture's pulse source
* cannot stop, so the pin is held at the level it already has through a 1 ohm switch, which closes
* and opens in the middle of a half. The carrier's edges are its own, through its 1 kohm.
.param period={tone > 0.5 ? phi : plo}
.param stop_at={tref + 50p + (tone > 0.5 ? skew : 0) + 34*period + (stop > 0.5 ? 0.75 : 0.25)*period}
.param restart_at={stop_at + 10*period}
.param never=1
Vhold hold 0 {stop > 0.5 ? 0 : 0.8}
Vstop_lo stop_lo 0 pwl(0 0 {tone > 0.5 ? never : stop_at} 0 {(tone > 0.5 ? never : stop_at) + 20p} 1
+ {tone > 0.5 ? never + 1n : restart_at} 1 {(tone > 0.5 ? never + 1n : restart_at) + 20p} 0)
Vstop_hi stop_hi 0 pwl(0 0 {tone > 0.5 ? stop_at : never} 0 {(tone > 0.5 ? stop_at : never) + 20p} 1
+ {tone > 0.5 ? restart_at : never + 1n} 1 {(tone > 0.5 ? restart_at : never + 1n) + 20p} 0)
Shold_lo car_lo hold stop_lo 0 hold_switch
Shold_hi car_hi hold stop_hi 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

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
save v(drain) v(vdd_source) v(stop_lo) v(stop_hi) v(xdut.g0_0) v(xdut.g1_0) v(xdut.g2_0) v(xdut.g3_0)
* The restart's last window ends by 128.5 ns (ss_cold, stopped high).
tran 25p 138n 60n 25p
let held = v(stop_lo) + v(stop_hi)
let g0 = v(xdut.g0_0)
let g1 = v(xdut.g1_0)
let g2 = v(xdut.g2_0)
let g3 = v(xdut.g3_0)
wrdata stop.dat v(drain) v(vdd_source) held g0 g1 g2 g3
.endc
.end
