reeftx supply decap: capacitance and series resistance at the carrier, resonance with the bond wires
.param vdd=1.8

* vdd at its DC level with 1 V of AC, vss at ground
Vsupply vdd 0 dc {vdd} ac 1
Xdut vdd 0 decap

.control
set num_threads=1
set previous_plot = $curplot
ac lin 1 430meg 430meg

* A failed analysis leaves the previous plot current, so stop before reading from it.
strcmp unchanged $curplot $previous_plot
if $unchanged = 0
  echo ERROR: the AC analysis did not run
  quit 1
end

* The loop is the vdd and vss bond wires in series with the decap.
let impedance = 1 / (-i(vsupply))
let cap_pf = 1e12 / (-2 * pi * 430e6 * imag(impedance))
let esr_ohm = real(impedance)
let resonance_mhz = 1e-6 / (2 * pi * sqrt(2 * 1e-9 * cap_pf * 1e-12))
let q_loop = sqrt(2 * 1e-9 / (cap_pf * 1e-12)) / esr_ohm
print cap_pf
print esr_ohm
print resonance_mhz
print q_loop
.endc
.end
