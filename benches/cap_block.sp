reeftx soft-switching capacitor: capacitance at the carrier, damping switch off and on
.param vdd=1.8 vpa=0.35

* drain at vpa with 1 V of AC, one copy for each state of damp
Vdrain drain 0 dc {vpa} ac 1
Vdamp damp 0 0
Xdut drain 0 damp soft_cap

Vdrain_damped drain_damped 0 dc {vpa} ac 1
Vdamp_on damp_on 0 {vdd}
Xdamped drain_damped 0 damp_on soft_cap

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

let cap_ff = 1e15 * imag(-i(vdrain)) / (2 * pi * 430e6)
let cap_damped_ff = 1e15 * imag(-i(vdrain_damped)) / (2 * pi * 430e6)
print cap_ff
print cap_damped_ff
.endc
.end
