reeftx selected carrier sliding from 420 to 250 MHz at code 15, en high: drain peak against frequency
.param vdd=1.8 vpa=0.35
.include ../benches/fixture.inc

* The 420 MHz carrier runs steady for 100 ns, then slides linearly to 250 MHz over 2 us
.param slide=1

Vdata data_source 0 0
Vcode0 code0_source 0 {vdd}
Vcode1 code1_source 0 {vdd}
Vcode2 code2_source 0 {vdd}
Vcode3 code3_source 0 {vdd}
Ven en_source 0 {vdd}

.control
set num_threads=1
save v(drain) v(vdd_source)
tran 50p 2.1u 60n 50p

* NORMAL PEAK
meas tran drain_peak_steady_v max v(drain) from=60n to=100n

* PEAK IN EACH 10 MHz BAND OF THE SLIDE
* band f runs from f + 5 MHz down to f - 5 MHz; the carrier passes 1 MHz in 2/170 us
let start = 100e-9
let rate = 170e6/2e-6
foreach mhz 415 405 395 385 375 365 355 345 335 325 315 305 295 285 275 265 255
  let band_from = start + (420e6 - ($mhz + 5)*1e6)/rate
  let band_to = start + (420e6 - ($mhz - 5)*1e6)/rate
  meas tran drain_peak_{$mhz}mhz_v max v(drain) from=$&band_from to=$&band_to
end
print drain_peak_steady_v drain_peak_415mhz_v drain_peak_405mhz_v drain_peak_395mhz_v drain_peak_385mhz_v
+ drain_peak_375mhz_v drain_peak_365mhz_v drain_peak_355mhz_v drain_peak_345mhz_v drain_peak_335mhz_v
+ drain_peak_325mhz_v drain_peak_315mhz_v drain_peak_305mhz_v drain_peak_295mhz_v drain_peak_285mhz_v
+ drain_peak_275mhz_v drain_peak_265mhz_v drain_peak_255mhz_v
.endc
.end
