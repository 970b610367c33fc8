reeftx whole path: 20 bits of PRBS7 at 20 Mb/s, code 15
.param vdd=1.8 vpa=0.35
.include fixture.inc

* This run's steps are set more by truncation error than the other decks', so it takes a tolerance
* of 30 over the fixture's 20 (design notes, Truncation tolerance).
.option trtol=30

* PRBS7 (x^7 + x^6 + 1, from all ones), bits 71 to 90: 00100100110110101101
* Bit n is set up 5 ns after the reference edge at n*50 ns and sent from the edge at (n+1)*50 ns.
Vdata data_source 0 pwl(0 0 105n 0 105.3n {vdd} 155n {vdd} 155.3n 0 255n 0 255.3n {vdd} 305n {vdd} 305.3n 0
+ 405n 0 405.3n {vdd} 505n {vdd} 505.3n 0 555n 0 555.3n {vdd} 655n {vdd} 655.3n 0 705n 0 705.3n {vdd}
+ 755n {vdd} 755.3n 0 805n 0 805.3n {vdd} 905n {vdd} 905.3n 0 955n 0 955.3n {vdd})
Vcode0 code0_source 0 {vdd}
Vcode1 code1_source 0 {vdd}
Vcode2 code2_source 0 {vdd}
Vcode3 code3_source 0 {vdd}
Ven en_source 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) v(ref_source) v(data_source) i(vvdd) i(vvpa) v(vdd_source) v(vpa_source) v(vdd_core) v(vss_core)
+ v(car_lo_source) v(car_hi_source) i(vcar_lo) i(vcar_hi) i(vclock_supply)
tran 50p 1050n 40n 50p
let supply = v(vdd_core) - v(vss_core)
wrdata fsk.dat v(ant) v(ref_source) v(data_source) i(vvdd) i(vvpa) v(vdd_source) v(vpa_source) supply

* CARRIER SOURCES AND CLOCK LOAD
* The carrier sources feed the buffers' coupling capacitors and bias, which the supply figures
* leave out. The sequencer's clock buffer is inside the core supply figure but is not the core's.
let carrier_power = -(v(car_lo_source)*i(vcar_lo) + v(car_hi_source)*i(vcar_hi))
let clock_power = v(vdd_core)*i(vclock_supply)
meas tran carrier_source_mean avg carrier_power from=50.15n to=1000.15n
meas tran clock_load_mean avg clock_power from=50.15n to=1000.15n
let carrier_source_uw = carrier_source_mean*1e6
let clock_load_uw = clock_load_mean*1e6
print carrier_source_uw clock_load_uw
.endc
.end
