* reeftx_core with its sources, loads and off-core network

* Reference edges cross half supply at k*50 ns + 150 ps. Both carriers rise together on that edge,
* the 420 MHz one 50 ps after it and the 440 MHz one a further skew later. The carriers may start
* late, and the core supply may ramp up from a share of vdd.
.param tref=150p skew=30p late=0
.param plo={1/420e6} phi={1/440e6}
.param supply_start=1 ramp=1p

* TRUNCATION ERROR
* The bond-wire currents set most time steps. A tolerance of 20 rather than ngspice's 7 cuts a
* run by about a quarter and keeps every figure within the decks' stated tolerance (design
* notes, Truncation tolerance).
.option trtol=20

* SUPPLIES
Vvdd vdd_source 0 pwl(0 {supply_start*vdd} {ramp} {vdd})
Rvdd vdd_source vdd 0.5
Vvpa vpa_source 0 {vpa}
Rvpa vpa_source vpa 1
Cvpa vpa 0 10n

* BOND WIRES AND PADS
* vdd is the board end of the supply bond wire, vdd_core and vss_core are the core's rails at
* its pads. Sources, the off-core network and the antenna return to the board ground (node 0),
* so the switch current comes back through the vss bond wire as on the board.
Lbond_vdd vdd vdd_core 1n
Cpad_vdd vdd_core 0 50f
Lbond_vss vss_core 0 1n
Cpad_vss vss_core 0 50f

* REFERENCE AND CARRIERS
Vref ref_source 0 pulse(0 {vdd} 0 300p 300p {25n-300p} 50n)
Rref ref_source ref 200
Vcar_lo car_lo_source car_lo_chirp pulse(0 {0.8*(1-slide)} {tref+late} 100p 100p {plo/2-100p} {plo})
Rcar_lo car_lo_source car_lo 1k

* CARRIER SLIDE
* With slide = 1 the 420 MHz pulse is off and this source, in series with it, takes over: the
* same carrier until slide_start, then a linear fall to slide_to over slide_time. tanh of a sine
* gives edges of about 100 ps at 420 MHz. With slide = 0 it is a short.
.param slide=0 slide_start=100n slide_time=2u slide_to=250e6
.param slide_phase_start={tref + late + 50p}
Bcar_lo_slide car_lo_chirp 0 v={slide*(0.4 + 0.4*tanh(8.3*sin(2*pi*(
+ (time - slide_phase_start)/plo
+ - (1/plo - slide_to)/(2*slide_time)*pow(max(0, min(time - slide_start, slide_time)), 2)
+ - (1/plo - slide_to)*max(0, time - slide_start - slide_time)))))}
Vcar_hi car_hi_source 0 pulse(0 0.8 {tref+late+skew} 100p 100p {phi/2-100p} {phi})
Rcar_hi car_hi_source car_hi 1k

* DATA, CODE AND ENABLE PINS
Rdata data_source data 200
Rcode0 code0_source code0 200
Rcode1 code1_source code1 200
Rcode2 code2_source code2 200
Rcode3 code3_source code3 200
Ren en_source en 200

* CORE
Xdut vdd_core vss_core ref car_lo car_hi data code0 code1 code2 code3 en ref_clk drain reeftx_core

* sequencer clock load: the root buffer of its flow's clock tree, on the core's rails through a
* branch of its own, so that a bench can take its current out of the core's
Vclock_supply vdd_core clock_supply 0
Xclock_load ref_clk vss_core vss_core clock_supply clock_supply ref_clk_out sky130_fd_sc_hd__clkbuf_8

* OFF-CORE NETWORK AND ANTENNA
Xnetwork drain vpa ant 0 offcore
Rant ant 0 50

.include ../spice/reeftx_core.spice
.include ../spice/offcore.spice
