* reeftx_core: carrier buffers, tone select, predriver, class-E switch array and shunt capacitor

.subckt reeftx_core vdd vss ref car_lo car_hi data code0 code1 code2 code3 en ref_clk drain

* CARRIER BUFFERS
Xbuf_lo vdd vss car_lo clo en carrier_buffer
Xbuf_hi vdd vss car_hi chi en carrier_buffer

* RETIMING AND SELECT
Xsel vdd vss ref data clo chi ref_clk car_sel tone_select

* PREDRIVER
* one gate net per switch unit, named by code bit
Xdrv vdd vss car_sel code0 code1 code2 code3 en damp
+ g0_0 g1_0 g1_1 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 predriver

* OUTPUT STAGE
Xsw drain vss
+ g0_0 g1_0 g1_1 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 switch_array
* the soft cap's damping switch is on while en is low and once the pulse bound has fired
Xcap drain vss damp soft_cap

* SUPPLY DECOUPLING
Xdecap vdd vss decap

.ends reeftx_core
