reeftx tone select fed by both carrier buffers: select margin, select delay, car_sel duty
.param vdd=1.8
.param tref=150p skew=30p preset=0.3
.param plo={1/420e6} phi={1/440e6}

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5

* REFERENCE AND DATA
* data 1 -> 0 sampled at 50 ns, 0 -> 1 at 100 ns
Vref ref_source 0 pulse(0 {vdd} 0 300p 300p {25n-300p} 50n)
Rref ref_source ref 200
Vdata data_source 0 pwl(0 {vdd} 5n {vdd} 5.3n 0 55n 0 55.3n {vdd})
Rdata data_source data 200

* CARRIERS
* Each carrier source rests at preset before its first edge rather than at 0, so the coupling
* capacitor starts near its running charge and the buffer bias settles by the first data edge
* (about 150 ns from 0 V at ss_hot). After that edge the waveform is the fixture's.
Vcar_lo car_lo_pulse 0 pulse(0 0.8 {tref} 100p 100p {plo/2-100p} {plo})
Vlo_start car_lo_source car_lo_pulse pwl(0 {preset} {tref} {preset} {tref+100p} 0)
Rcar_lo car_lo_source car_lo 1k
Vcar_hi car_hi_pulse 0 pulse(0 0.8 {tref+skew} 100p 100p {phi/2-100p} {phi})
Vhi_start car_hi_source car_hi_pulse pwl(0 {preset} {tref+skew} {preset} {tref+skew+100p} 0)
Rcar_hi car_hi_source car_hi 1k

* BUFFERS AND SELECT
Xbuf_lo vdd 0 car_lo clo vdd carrier_buffer
Xbuf_hi vdd 0 car_hi chi vdd carrier_buffer
Xsel vdd 0 ref data clo chi ref_clk car_sel tone_select

* LOADS
* sequencer clock: the root buffer of its flow's clock tree
Xclock_load ref_clk 0 0 vdd vdd ref_clk_out sky130_fd_sc_hd__clkbuf_8
* predriver carrier input
* The trunk's NAND3 and the timer's NAND switch with the carrier, so each is an inverter here. The
* slave clock and the step latch rest between code steps with their channels at vss, so only
* their gates load car_sel. The capacitor is the extracted wire of the predriver's carrier input.
* These devices have their own supply, since their current belongs to the predriver.
Vload vdd_load 0 {vdd}
XMload_trunk_p trunk_b car_sel vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMload_trunk_n trunk_b car_sel 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
XMload_timer_p timer_b car_sel vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMload_timer_n timer_b car_sel 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.453 nrs=0.453 sa=0 sb=0 sd=0 mult=1 m=1
XMload_slave_n 0 car_sel 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMload_slave_p 0 car_sel 0 vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMload_step_set 0 car_sel 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.453 nrs=0.453 sa=0 sb=0 sd=0 mult=1 m=1
XMload_step_reset 0 car_sel 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.453 nrs=0.453 sa=0 sb=0 sd=0 mult=1 m=1
Cload_wire car_sel 0 6.5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_source) v(data_source) v(supply) v(xsel.sel) v(xsel.sel_b) v(clo) v(chi) v(car_sel) v(ref) v(ref_clk) i(vsupply)
tran 5p 108.2n 0 10p
let sel = v(xsel.sel)
let sel_b = v(xsel.sel_b)
let car_lo = v(clo)
let car_hi = v(chi)
let car_sel = v(car_sel)
wrdata select_block.dat v(ref_source) v(data_source) v(supply) sel sel_b car_lo car_hi car_sel

* SUPPLY AND REF_CLK
* Two whole reference periods, one of each tone, with both buffers and the select on the supply.
* Each value starts at a sentinel, since a failed meas keeps its old value.
let supply_v = -1
meas tran supply_v FIND v(supply) AT=1n
let half = supply_v / 2
let charge = 1e30
meas tran charge INTEG i(vsupply) FROM=8n TO=108n
let ref_rise = -1
let clock_rise = -1
let clock_low = -1
let clock_high = -1
let low_level = supply_v * 0.2
let high_level = supply_v * 0.8
meas tran ref_rise WHEN v(ref)=$&half RISE=2
meas tran clock_rise WHEN v(ref_clk)=$&half RISE=1 TD=$&ref_rise
meas tran clock_low WHEN v(ref_clk)=$&low_level RISE=1 TD=$&ref_rise
meas tran clock_high WHEN v(ref_clk)=$&high_level RISE=1 TD=$&ref_rise
if supply_v < 0 or charge > 1e29 or ref_rise < 0 or clock_rise < ref_rise or clock_low < ref_rise or clock_high < clock_low
  echo "error: the supply or ref_clk measurement failed"
  quit 1
end
let carrier_path_uw = -1e6 * charge * supply_v / 100e-9
let ref_clk_delay_ps = 1e12 * (clock_rise - ref_rise)
* 20 to 80 % rise of ref_clk, the sequencer's clock edge
let ref_clk_rise_ps = 1e12 * (clock_high - clock_low)
print carrier_path_uw ref_clk_delay_ps ref_clk_rise_ps
.endc
.end
