reeftx soft-switching capacitor: capacitance at the carrier
.param vpa=0.35

* drain biased at vpa, AC drive of 1 V
Vdrain drain 0 dc {vpa} ac 1

Xdut drain 0 soft_cap

.control
set num_threads=1
ac lin 1 430meg 430meg
let cap_ff = 1e15 * imag(-i(vdrain)) / (2 * pi * 430e6)
print cap_ff
.endc
.end
