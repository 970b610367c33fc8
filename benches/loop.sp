reeftx carrier buffer bias loop: AC loop gain and phase margin

* The loop is measured closed. A test current into the gate node gives the replica's forward
* transfer A = v(fb)/v(gate), and one into fb gives the resistor's return B = v(gate)/v(fb), so
* T = -A*B. The deck stops with an error where T does not start positive or never crosses 1.

.param vdd=1.8

* supply through 0.5 ohm
Vsup vsup 0 {vdd}
Rvdd vsup vdd 0.5

* carrier source, AC-grounded, through its 1 kohm source resistance
Vcar src 0 dc 0
Rsrc src in 1k

Xdut vdd 0 in out vdd carrier_buffer

* load at out: one tone_select mux input and one NAND2 input, estimated at 10 fF and drawn
* as a kit MIM capacitor (the cell carries its own 5 fF wire estimate on out)
XCl out 0 sky130_fd_pr__cap_mim_m3_1 W=2.05 L=2.05 MF=1 m=1

* test currents into the loop's two nodes; only one is on in each run
Iinj_gate 0 xdut.gate dc 0 ac 1
Iinj_fb 0 xdut.fb dc 0 ac 0

.control
set units=degrees
* operating point: the bias at the gate, and the resting output with no carrier (must be low)
op
let gate_bias_v = v(xdut.gate)
let out_idle_v = v(out)
print gate_bias_v
print out_idle_v
* run 1: inject at the gate node
ac dec 40 10 100g
let a_fwd = v(xdut.fb)/v(xdut.gate)
* run 2: inject at fb
alter @iinj_gate[acmag] = 0
alter @iinj_fb[acmag] = 1
ac dec 40 10 100g
let b_fb = v(xdut.gate)/v(xdut.fb)
let tloop = -ac1.a_fwd*b_fb
let tmag = mag(tloop)
let tph = cph(tloop)
* the phase of T starts at 0 for negative feedback; stop if it does not
let ph0 = abs(tph[0])
if ph0 > 10
  echo ERROR: loop gain phase at low frequency is $&ph0 degrees, not near 0 (not negative feedback)
  quit 1
end
let tmax = vecmax(tmag)
let tmin = vecmin(tmag)
if tmag[0] <= 1
  echo ERROR: loop gain magnitude at low frequency is below 1, no unity crossing
  quit 1
end
if tmin >= 1
  echo ERROR: loop gain magnitude never falls to 1 below 100 GHz
  quit 1
end
meas ac ugf_hz when tmag=1 fall=1
if ugf_hz <= 0
  echo ERROR: unity-gain frequency not found
  quit 1
end
meas ac ph_ugf find tph at=ugf_hz
let dc_loop_gain_db = db(tmag[0])
let unity_mhz = ugf_hz/1e6
let phase_margin_deg = 180 + ph_ugf
print dc_loop_gain_db
print unity_mhz
print phase_margin_deg
.endc
