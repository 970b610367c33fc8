reeftx switch array: on-resistance at code 15 and by bit, drain capacitance at the carrier
.param vdd=1.8 vpa=0.35

* gate drive, 200 ohm like the predriver's output stage
Vsupply supply 0 {vdd}
Vrail rail 0 {vpa}
Vbit0 bit0 0 {vdd}
Vbit1 bit1 0 {vdd}
Vbit2 bit2 0 {vdd}
Vbit3 bit3 0 {vdd}
Rg0_0 bit0 g0_0 200
Rg1_0 bit1 g1_0 200
Rg1_1 bit1 g1_1 200
Rg2_0 bit2 g2_0 200
Rg2_1 bit2 g2_1 200
Rg2_2 bit2 g2_2 200
Rg2_3 bit2 g2_3 200
Rg3_0 bit3 g3_0 200
Rg3_1 bit3 g3_1 200
Rg3_2 bit3 g3_2 200
Rg3_3 bit3 g3_3 200
Rg3_4 bit3 g3_4 200
Rg3_5 bit3 g3_5 200
Rg3_6 bit3 g3_6 200
Rg3_7 bit3 g3_7 200

* drain at 50 mV while on, at vpa for the capacitance
Vdrain drain 0 dc 0.05 ac 1

Xdut drain 0 g0_0 g1_0 g1_1 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 switch_array

.control
set num_threads=1

* CODE 15
op
let supply_v = v(supply)
let rail_v = v(rail)
set supply_level = $&supply_v
set rail_level = $&rail_v
let ron_code15_ohm = 0.05 / (-i(vdrain))
print ron_code15_ohm

* ONE BIT AT A TIME
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
op
let ron_bit3_ohm = 0.05 / (-i(vdrain))
print ron_bit3_ohm

alter vbit3 dc = 0
alter vbit2 dc = $supply_level
op
let ron_bit2_ohm = 0.05 / (-i(vdrain))
print ron_bit2_ohm

alter vbit2 dc = 0
alter vbit1 dc = $supply_level
op
let ron_bit1_ohm = 0.05 / (-i(vdrain))
print ron_bit1_ohm

alter vbit1 dc = 0
alter vbit0 dc = $supply_level
op
let ron_bit0_ohm = 0.05 / (-i(vdrain))
let ron_unit_ohm = ron_bit0_ohm
print ron_bit0_ohm
print ron_unit_ohm

* BINARY WEIGHTS
* Every op opens a plot of its own, so bits 3, 2 and 1 are read back from op2, op3 and op4.
let weight_bit1 = ron_bit0_ohm / op4.ron_bit1_ohm
let weight_bit2 = ron_bit0_ohm / op3.ron_bit2_ohm
let weight_bit3 = ron_bit0_ohm / op2.ron_bit3_ohm
let error_bit1_pct = 100 * abs(weight_bit1 / 2 - 1)
let error_bit2_pct = 100 * abs(weight_bit2 / 4 - 1)
let error_bit3_pct = 100 * abs(weight_bit3 / 8 - 1)
let weight_error_pct = error_bit1_pct
if error_bit2_pct > weight_error_pct
  let weight_error_pct = error_bit2_pct
end
if error_bit3_pct > weight_error_pct
  let weight_error_pct = error_bit3_pct
end
print weight_bit1
print weight_bit2
print weight_bit3
print weight_error_pct

* DRAIN CAPACITANCE
alter vbit0 dc = 0
alter vdrain dc = $rail_level
ac lin 1 430meg 430meg
let drain_cap_ff = 1e15 * imag(-i(vdrain)) / (2 * pi * 430e6)
print drain_cap_ff
.endc
.end
