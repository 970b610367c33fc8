reeftx carrier buffer at rest: output with no carrier, first-stage trip point against its bias
.param vdd=1.8

* SUPPLY AND CARRIER SOURCE
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vcar car_source 0 0
Rcar car_source in 1k

Xdut vdd 0 in out vdd carrier_buffer

* next stage, one mux input and one NAND2 input
XCload out 0 sky130_fd_pr__cap_mim_m3_1 W=2.05 L=2.05 MF=1 m=1

* The trip point is swept on the buffer's own first stage, so that it keeps its mismatch draw.
* The gate is forced through Rforce, which is open (1 Tohm) for the operating point and then
* altered to 1 mohm for the sweep.
Vforce force 0 0
Rforce force xdut.gate 1e12

.control
set num_threads=1
op
let out_idle_v = v(out)
let gate_bias_v = v(xdut.gate)
let loop_error_v = abs(v(xdut.gate) - v(xdut.fb))
let supply_v = v(supply)

* operating point sanity
* A failed operating point falls back to a transient one, which can land far outside the rails.
* No DC current flows in the bias resistor, so the gate must sit at fb.
if loop_error_v > 1e-3
  echo ERROR: gate and fb differ by $&loop_error_v V at the operating point
  quit 1
end
if gate_bias_v < 0 or gate_bias_v > supply_v or out_idle_v < -0.1 or out_idle_v > supply_v + 0.1
  echo ERROR: operating point outside the rails (gate $&gate_bias_v V, out $&out_idle_v V)
  quit 1
end
print out_idle_v
print gate_bias_v

* FIRST-STAGE TRIP POINT
let sweep_start = gate_bias_v - 0.2
let sweep_stop = gate_bias_v + 0.4
alter rforce = 1e-3
dc vforce $&sweep_start $&sweep_stop 0.5m
let stage = v(xdut.n1) - v(xdut.gate)
let trip_v = -1
meas dc trip_v when stage=0 fall=1
if trip_v < 0
  echo ERROR: the first stage does not trip from 0.2 V below its bias to 0.4 V above
  quit 1
end
let bias_offset_mv = (trip_v - op1.gate_bias_v)*1000
print trip_v
print bias_offset_mv
.endc
.end
