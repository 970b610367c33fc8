reeftx predriver block: gate duty, skew and energy at code 15, then the en clear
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
Vcar_in car_in 0 pulse({vdd} 0 {start} 100p 100p {period/2-100p} {period})
Xcar_drive car_in 0 0 drive drive car sky130_fd_sc_hd__inv_2

* CODE AND ENABLE
* en clears every latch at power-up, then falls again 0.3 ns after the ninth carrier rise,
* before or during that cycle's gate pulse depending on the corner.
Vcode code_source 0 {vdd}
Rcode0 code_source code0 200
Rcode1 code_source code1 200
Rcode2 code_source code2 200
Rcode3 code_source code3 200
Ven en_source 0 pwl(0 0 0.3n 0 0.6n {vdd} {start+8*period+0.3n} {vdd} {start+8*period+0.6n} 0)
Ren en_source en 200

Xdut vdd 0 car code0 code1 code2 code3 en en_b g0_0 g1_0 g1_1 g2_0 g2_1 g2_2 g2_3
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
save v(supply) v(car) v(en) i(vsupply) v(g0_0) v(g1_0) v(g1_1) v(g2_0) v(g2_1) v(g2_2) v(g2_3) v(g3_0) v(g3_1) v(g3_2) v(g3_3) v(g3_4) v(g3_5) v(g3_6) v(g3_7)
tran 10p 30n 0 10p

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

* ENERGY
let charge = 1e30
meas tran charge INTEG i(vsupply) FROM=$&window_start TO=$&window_stop
if charge > 1e29
  let failures = failures + 1
end
let energy = -charge * supply_v / cycles

* CLEAR
* From en falling through half supply to the last gate falling through it. The masters clear
* at once and the units take code 0 at the next low half of the carrier, so a pulse already
* running ends normally and, at slow corners, one more may follow. The gates stay low from
* two carrier periods after en falls to the end of the run.
let en_fall = -1
meas tran en_fall WHEN v(en)=$&half FALL=1 TD=5n
if en_fall < 0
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
  meas tran peak MAX v($gate) FROM=$&residue_start TO=30n
  if peak < -0.5
    let failures = failures + 1
  end
  if peak > residue
    let residue = peak
  end
end

* ENERGY WITH EN LOW
* Two whole cycles once the clear has settled, with the carrier still running into the cleared units.
let idle_start = 1e-9 + 10 * cycle + 0.2e-9
let idle_stop = idle_start + 2 * cycle
let idle_charge = 1e30
meas tran idle_charge INTEG i(vsupply) FROM=$&idle_start TO=$&idle_stop
if idle_charge > 1e29
  let failures = failures + 1
end
let idle_energy = -idle_charge * supply_v / 2

if failures > 0
  echo "error: $&failures measurements failed"
  quit 1
end

let gate_duty_min_pct = duty_min
let gate_duty_max_pct = duty_max
let gate_skew_ps = skew * 1e12
let energy_fj_per_cycle = energy * 1e15
let clear_delay_ps = (cleared - en_fall) * 1e12
let gate_cleared_max_v = residue
let energy_idle_fj_per_cycle = idle_energy * 1e15
print gate_duty_min_pct gate_duty_max_pct gate_skew_ps energy_fj_per_cycle energy_idle_fj_per_cycle clear_delay_ps gate_cleared_max_v
.endc
.end
