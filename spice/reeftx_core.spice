* reeftx_core: carrier buffers, tone select, predriver, class-E switch array and shunt capacitor

.subckt reeftx_core vdd vss ref car_lo car_hi data code0 code1 code2 code3 ref_clk drain

* CARRIER BUFFERS
Xbuf_lo vdd vss car_lo clo carrier_buffer
Xbuf_hi vdd vss car_hi chi carrier_buffer

* RETIMING AND SELECT
Xsel vdd vss ref data clo chi ref_clk car_sel tone_select

* PREDRIVER
Xdrv vdd vss car_sel code0 code1 code2 code3 g0 g1 g2 g3 predriver

* OUTPUT STAGE
Xsw drain vss g0 g1 g2 g3 switch_array
Xcap drain vss soft_cap

.ends reeftx_core
