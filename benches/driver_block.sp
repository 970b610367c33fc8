reeftx predriver block: gate duty, skew and energy at code 15, the en clear, code 1, and the pulse bound
.param vdd=1.8 vpa=0.35
.param period={1/440e6} start=1n
.param wswitch=2.2                 ; W of the switch unit in its schematic

* SUPPLIES
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vdrive drive 0 {vdd}
Vvpa vpa 0 {vpa}

* CARRIER
* The kit inverter stands in for the tone select's output stage, so car rises at start + k*period.
* Vhold is in series with the pulse and idle in the first run. The second run alters both: a
* 420 MHz carrier at 57 % duty, the longest normal high half, then held high from its fifth rise.
Vcar_in car_pulse 0 pulse({vdd} 0 {start} 100p 100p {period/2-100p} {period})
Vhold car_in car_pulse pulse(0 -2.5 1 100p 100p 1 2)
Xcar_drive car_in 0 0 drive drive car sky130_fd_sc_hd__inv_2

* CODE AND ENABLE
* First run: en clears every latch at power-up, and the code is 15. en falls 0.3 ns after the
* eighth carrier rise (cycle 7), in the middle of a gate pulse, and the code pins go to 1 while en
* is low. en rises again in the high half of cycle 11, and code 1 runs from cycle 13 at the latest.
Vcode0 code0_source 0 {vdd}
Vcode1 code1_source 0 pwl(0 {vdd} {start+8*period} {vdd} {start+8*period+0.3n} 0)
Vcode2 code2_source 0 pwl(0 {vdd} {start+8*period} {vdd} {start+8*period+0.3n} 0)
Vcode3 code3_source 0 pwl(0 {vdd} {start+8*period} {vdd} {start+8*period+0.3n} 0)
Rcode0 code0_source code0 200
Rcode1 code1_source code1 200
Rcode2 code2_source code2 200
Rcode3 code3_source code3 200
Ven en_source 0 pwl(0 0 0.3n 0 0.6n {vdd} {start+7*period+0.3n} {vdd} {start+7*period+0.6n} 0
+ {start+11*period+0.2n} 0 {start+11*period+0.5n} {vdd})
Ren en_source en 200

Xdut vdd 0 car code0 code1 code2 code3 en damp g0_0 g1_0 g1_1 g2_0 g2_1 g2_2 g2_3
+ g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 predriver

* SWITCH GATE LOADS
Xload0_0 vpa g0_0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload1_0 vpa g1_0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload1_1 vpa g1_1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload2_0 vpa g2_0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload2_1 vpa g2_1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload2_2 vpa g2_2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload2_3 vpa g2_3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_0 vpa g3_0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_1 vpa g3_1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_2 vpa g3_2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_3 vpa g3_3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_4 vpa g3_4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_5 vpa g3_5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_6 vpa g3_6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}
Xload3_7 vpa g3_7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wswitch} nf=1 ad={wswitch*0.29} as={wswitch*0.29} pd={2*(wswitch+0.29)} ps={2*(wswitch+0.29)}

.control
set num_threads=1
save v(supply) v(car) v(en) v(damp) i(vsupply) v(g0_0) v(g1_0) v(g1_1) v(g2_0) v(g2_1) v(g2_2) v(g2_3) v(g3_0) v(g3_1) v(g3_2) v(g3_3) v(g3_4) v(g3_5) v(g3_6) v(g3_7)
tran 10p 40n 0 10p

* Every measured value starts at a sentinel, because a failed meas keeps its old value.
* Any sentinel left at the end stops the deck with a non-zero exit.
let failures = 0
let cycle = 2.2727273e-9
let cycles = 4
* The window opens 0.2 ns after a carrier rise, after the last gate fall and before the next
* gate rise at every corner, so each gate's count starts on a rising edge.
let window_start = 1e-9 + 3 * cycle + 0.2e-9
let window_stop = window_start + cycles * cycle
set gates = ( g0_0 g1_0 g1_1 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 )

let supply_v = -1
meas tran supply_v FIND v(supply) AT=0.1n
if supply_v < 0
  let failures = failures + 1
end
let half = supply_v / 2

* DUTY
* Per gate, the high time of four whole cycles over the time from the first to the fifth rise.
let duty_min = 1e3
let duty_max = -1e3
foreach gate $gates
  let high_time = 0
  let first = -1
  meas tran first WHEN v($gate)=$&half RISE=1 TD=$&window_start
  foreach edge 1 2 3 4
    let rise = -1
    let fall = -1
    meas tran rise WHEN v($gate)=$&half RISE=$edge TD=$&window_start
    meas tran fall WHEN v($gate)=$&half FALL=$edge TD=$&first
    if rise < 0
      let failures = failures + 1
    end
    if fall < rise
      let failures = failures + 1
    end
    let high_time = high_time + fall - rise
  end
  let last = -1
  meas tran last WHEN v($gate)=$&half RISE=5 TD=$&window_start
  if first < 0
    let failures = failures + 1
  end
  if last < first
    let failures = failures + 1
  end
  let duty = 100 * high_time / (last - first)
  if duty < duty_min
    let duty_min = duty
  end
  if duty > duty_max
    let duty_max = duty
  end
end

* SKEW
* Spread of the 15 gates at each of the four rising and four falling edges.
let skew = 0
foreach edge 1 2 3 4
  foreach direction rise fall
    let earliest = 1
    let latest = 0
    foreach gate $gates
      let crossing = -1
      meas tran crossing WHEN v($gate)=$&half $direction=$edge TD=$&window_start
      if crossing < 0
        let failures = failures + 1
      end
      if crossing < earliest
        let earliest = crossing
      end
      if crossing > latest
        let latest = crossing
      end
    end
    if latest - earliest > skew
      let skew = latest - earliest
    end
  end
end

* ENERGY AT CODE 15
let charge = 1e30
meas tran charge INTEG i(vsupply) FROM=$&window_start TO=$&window_stop
if charge > 1e29
  let failures = failures + 1
end
let energy = -charge * supply_v / cycles

* CLEAR
* From en falling through half supply to the last gate falling through it. en low gates the
* carrier trunk and raises damp at once, so the running pulse ends there, and the gates stay low
* from two carrier periods after en falls until en rises again.
let en_fall = -1
meas tran en_fall WHEN v(en)=$&half FALL=1 TD=5n
if en_fall < 0
  let failures = failures + 1
end
let en_rise = -1
meas tran en_rise WHEN v(en)=$&half RISE=1 TD=$&en_fall
if en_rise < en_fall
  let failures = failures + 1
end
let cleared = 0
foreach gate $gates
  let crossing = -1
  meas tran crossing WHEN v($gate)=$&half FALL=1 TD=$&en_fall
  if crossing < 0
    let failures = failures + 1
  end
  if crossing > cleared
    let cleared = crossing
  end
end
let residue_start = en_fall + 2 * cycle + 0.3e-9
let residue = 0
foreach gate $gates
  let peak = -1
  meas tran peak MAX v($gate) FROM=$&residue_start TO=$&en_rise
  if peak < -0.5
    let failures = failures + 1
  end
  if peak > residue
    let residue = peak
  end
end

* ENERGY WITH EN LOW
* Two whole cycles once the clear has settled, with the carrier still running into the predriver.
let idle_start = 1e-9 + 9 * cycle + 0.2e-9
let idle_stop = idle_start + 2 * cycle
let idle_charge = 1e30
meas tran idle_charge INTEG i(vsupply) FROM=$&idle_start TO=$&idle_stop
if idle_charge > 1e29
  let failures = failures + 1
end
let en_low_energy = -idle_charge * supply_v / 2

* ENERGY AT CODE 1
* Two whole cycles from cycle 15, once code 1 has passed the head's latches after en rose and
* the slave clock has stopped, so that the figure holds no part of the step itself.
let one_start = 1e-9 + 15 * cycle + 0.2e-9
let one_stop = one_start + 2 * cycle
let one_charge = 1e30
meas tran one_charge INTEG i(vsupply) FROM=$&one_start TO=$&one_stop
if one_charge > 1e29
  let failures = failures + 1
end
let one_energy = -one_charge * supply_v / 2
* only g0_0 switches at code 1
let one_rise = -1
meas tran one_rise WHEN v(g0_0)=$&half RISE=1 TD=$&one_start
let one_other = -1
meas tran one_other MAX v(g3_0) FROM=$&one_start TO=$&one_stop
if one_rise < 0
  let failures = failures + 1
end
if one_other > half
  let failures = failures + 1
end

if failures > 0
  echo "error: $&failures measurements failed"
  quit 1
end

let gate_duty_min_pct = duty_min
let gate_duty_max_pct = duty_max
let gate_skew_ps = skew * 1e12
let energy_code15_fj = energy * 1e15
let energy_code1_fj = one_energy * 1e15
let energy_en_low_fj = en_low_energy * 1e15
* the model's figures: code 15, and code 0 with en high on the line through codes 1 and 15
let energy_fj_per_cycle = energy_code15_fj
let energy_idle_fj_per_cycle = energy_code1_fj - (energy_code15_fj - energy_code1_fj) / 14
let clear_delay_ps = (cleared - en_fall) * 1e12
let gate_cleared_max_v = residue
print gate_duty_min_pct gate_duty_max_pct gate_skew_ps energy_code15_fj energy_code1_fj energy_en_low_fj energy_fj_per_cycle energy_idle_fj_per_cycle clear_delay_ps gate_cleared_max_v

* PULSE BOUND
* Second run, code 15: the carrier at 420 MHz with 57 % duty (high 1.357 ns at half supply), the
* longest normal high half, for four cycles, then held high from its fifth rise at 10.52 ns.
* The bound must leave the 57 % pulses whole and damp low, and end the held pulse.
let long_period = 1 / 420e6
let long_high = 0.57 * long_period - 100e-12
let hold_at = 1e-9 + 4 * long_period + 0.5e-9
alter @vcar_in[pulse] = [ $&supply_v 0 1e-9 100e-12 100e-12 $&long_high $&long_period ]
alter @vhold[pulse] = [ 0 -2.5 $&hold_at 100e-12 100e-12 1 2 ]
save v(supply) v(car) v(damp) v(g3_0)
tran 10p 16n 0 10p

* vectors of the first run belong to its plot, so the second run's are made again
let failures = 0
let supply_v = -1
meas tran supply_v FIND v(supply) AT=0.1n
if supply_v < 0
  let failures = failures + 1
end
let half = supply_v / 2
let long_period = 1 / 420e6
let hold_at = 1e-9 + 4 * long_period + 0.5e-9
let long_high_min = 1
let damp_normal = -1
meas tran damp_normal MAX v(damp) FROM=2e-9 TO=$&hold_at
if damp_normal < -0.5
  let failures = failures + 1
end
let car_high_min = 1
foreach cycle_number 1 2 3
  let from = 1e-9 + $cycle_number * long_period - 0.3e-9
  let rise = -1
  let fall = -1
  let car_rise = -1
  let car_fall = -1
  meas tran rise WHEN v(g3_0)=$&half RISE=1 TD=$&from
  meas tran fall WHEN v(g3_0)=$&half FALL=1 TD=$&rise
  meas tran car_rise WHEN v(car)=$&half RISE=1 TD=$&from
  meas tran car_fall WHEN v(car)=$&half FALL=1 TD=$&car_rise
  if rise < 0
    let failures = failures + 1
  end
  if fall < rise
    let failures = failures + 1
  end
  if car_fall < car_rise
    let failures = failures + 1
  end
  if fall - rise < long_high_min
    let long_high_min = fall - rise
  end
  if car_fall - car_rise < car_high_min
    let car_high_min = car_fall - car_rise
  end
end
let bound_from = 1e-9 + 4 * long_period - 0.3e-9
let bound_rise = -1
let bound_fall = -1
meas tran bound_rise WHEN v(g3_0)=$&half RISE=1 TD=$&bound_from
meas tran bound_fall WHEN v(g3_0)=$&half FALL=1 TD=$&bound_rise
if bound_rise < 0
  let failures = failures + 1
end
if bound_fall < bound_rise
  let failures = failures + 1
end
* the gates stay low while the carrier stays high: the bound holds, it does not oscillate
let held_from = bound_fall + 0.3e-9
let held_max = -1
meas tran held_max MAX v(g3_0) FROM=$&held_from TO=16e-9
if held_max < -0.5
  let failures = failures + 1
end
if failures > 0
  echo "error: $&failures pulse-bound measurements failed"
  quit 1
end
let bound_ns = (bound_fall - bound_rise) * 1e9
let gate_high_57pct_ns = long_high_min * 1e9
let car_high_57pct_ns = car_high_min * 1e9
let damp_57pct_max_v = damp_normal
let gate_held_max_v = held_max
print bound_ns car_high_57pct_ns gate_high_57pct_ns damp_57pct_max_v gate_held_max_v
.endc
.end
