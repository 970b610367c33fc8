# Design notes

Failures met while the design was built, each with its cause and fix, and the trade runs behind
the second cut. The notes of the first cut quote block transients of scratch decks that are not in
the repository; every later note names the committed bench and run that made its figures.

## Carrier buffer bias offset set by width ratio

The first cut skewed the replica inverter by its width ratio alone, to put the gate bias about
100 mV below the first stage's trip point. At the buffer's bias currents both replica devices sit
near subthreshold, so the ratio moved the trip point by only about 10 mV, and at ss_cold the
offset had the wrong sign. The replica now uses an lvt nfet and an hvt pfet at the first stage's
length, which gives 103 to 149 mV of offset over the four corners.

## Carrier buffer first stage too slow at long length

A first stage with L = 0.5 um saved bias current but gave 43 % output duty at tt, and at ss_cold
the output sat high with no carrier. The stage is back at L = 0.15 um, with the replica at the
same length so that its trip point tracks.

## Carrier buffer loop gain below 2 at ss_cold

With the weaker first replica the bias loop's gain (the replica's transconductance times the
bias resistor, less one) fell below 2 at ss_cold, and the `loop` bench stopped with an error
because |T| never crossed 1 from above. The stronger lvt and hvt replica restored a loop gain of
11.5 dB at ss_cold.

## Tone select output duty at ss_cold

The first cut gave 48.5 % duty at `car_sel` at ss_cold. The mux node rises through the pass
gate's pfet, about 35 ps slower than it falls, and the first output inverter had a centred trip
point. A 1.0 um mux pfet and a 0.5/0.7 um first output inverter bring the duty within 0.5 % of
50 % at every corner.

## Predriver latch written through one nfet

The first clock-gating latch wrote its state node through a single nfet against a weak keeper.
An nfet passes a 1 only to about a threshold below vdd, and slowly, so the node reached only 0.62
to 0.74 V and a 1 was never written at tt. Switching the keeper off while the carrier is low did
not help at the ss corners. The latch is now written only by pull-downs (`Mset` and `Mreset`
through a shared clock device) into a cross-coupled pair whose long pfets lose to the write
stack.

## Predriver sized too strong

The first predriver took 210 uW at tt and gave 51.8 % gate duty, because its rising path was
about 40 ps faster than its falling path. Minimum NAND devices, a smaller shared carrier buffer
and a 0.64 um output pfet give 176.5 uW and 50.0 % duty.

## Switch unit on-resistance

A unit of W = 1 um measured 1002 ohm at tt with the kit symbol's junction parameters, against
the 845 ohm that a first run with hand-written junctions gave. Two fingers were worse per um
(1080 ohm for W = 1.1 um, nf = 2). The unit is one finger of W = 1.3 um, 753 ohm at tt, so code
15 gives 50 ohm.

## Off-core network parameters

The first off-core network used `pi` in its parameter expressions. The kit's start-up file puts
ngspice in HSPICE compatibility mode, where `pi` is undefined, so the deck stopped. The network
now defines its own `twopi`.

## Switch gates during the supply ramp

The first `startup` figure for the gates took the whole time before the late carriers start,
ramp included. It read 0.16 to 0.20 V at tt, ss_hot and ss_cold, all of it during the 100 ns
supply ramp while the code pins rise with the supply, against the 0.1 V of the project's row.
That is a short glitch far below the switch threshold, not the stuck-on gate that design review
finding R3 is about. The row now holds the gates from the ramp end until the carriers start
(`gate_absent_max_v`), and the ramp peak is printed on its own (`gate_ramp_max_v`).

## Late code at the predriver latch

The `codes` bench at tt measured a 35.2 % gate pulse at the 7 to 8 step at 580 ns. The code
reached the predriver late in the carrier's low half, and its unit latches, which close only
when `clk_b` falls about 150 ps after the carrier rises, were still being written while the
NANDs already passed the carrier. Bit 3's first pulse started about 0.25 ns late. Each code bit
now passes a master latch, clocked by the inverse of `clk_b` and so transparent only while the
carrier is high, ahead of the unit latches. The pair takes the code on the carrier's falling
edge, and the same step then gave 46.4 % (`signoff sim signoff/reeftx.toml codes --corner tt`).
A block sweep of the code-arrival time over a whole carrier period in 0.1 ns steps (tt, and the
worst phases at ss_cold and ff_cold, scratch decks of the whole core) kept every gate pulse at
48 % or more. Three effects remain and are accepted:

- A code now takes effect one to two carrier cycles after it arrives, not at the next edge.
- A code that reaches the masters within about 0.1 ns of the carrier's fall can switch its
  rising bits one cycle before its falling bits, because `Mset` is driven by the pin and `Mreset`
  through an inverter. A 7 to 8 step then passes through one full cycle of code 15. The
  sequencer's code arrives about a carrier period away from that point.
- The masters add 9 to 15 uW to the predriver, which takes 188 uW at tt with the switch gates
  (block bench, code 15, 440 MHz), against 170 uW in the power budget of the reeftx architecture.

## Whole-path waveforms at the data edges

The `edge` bench record at tt (`signoff sim signoff/reeftx.toml edge --corner tt --samples 0
--at skew=30e-12`, plotted by `tools/plot_edge.py` into `doc/plots/edge_tt.png`) was read at
both data edges:

- The select switches about 0.55 ns after the reference edge, while both carriers are high, and
  every switch gate keeps full-width pulses through both changes.
- At the change to 440 MHz the drain peak rises from 1.2 to 1.37 V over two cycles, and the drain
  dips to about -0.05 V before turn-on, so the switch is not soft for those cycles.
- At the change to 420 MHz the drain peak falls to about 1.0 V for two cycles, and the drain is
  still about 0.1 V at turn-on.
- The antenna tone has no phase step. Its amplitude moves by about 10 % and settles within four
  cycles, and the third period after the edge is within 1 % of the new tone's.

## Tone settling with carrier skew

The `edge` runs with the 440 MHz carrier 150 ps late (CI run of commit fd9879a, rows
`select_margin_skew` and `gate_pulse_skew`) printed a third-cycle period error of 2.02 to 2.31 %
at every corner, against 0.72 to 0.99 % at the bench's nominal 30 ps. The tone-settling row is
held at the nominal skew only, so nothing failed, but the skew that the synthesizers may have is
set by tone settling before it is set by the 40 % gate pulse (42.8 % at 150 ps, ss_cold). The
skew sweep that is still pending must record the skew at which the period error reaches 2 %.

## Drain ring when the switch stops

The first `clear` runs dropped `en` in the middle of a gate pulse at code 15 (`signoff sim
signoff/reeftx.toml clear --corner tt` on the schematic, deck of commit b9bdbf6). The unit latches
were cleared at once, cut the pulse to 31 % of a period, and the drain then rang to 2.23 V
(420 MHz) and 1.98 V (440 MHz), against 1.21 V in the cycles before. The unit clear was then
delayed, so that the masters clear first and the units take code 0 at the next low half of the
carrier. The pulse now ended normally (52 %), yet the drain still reached 2.26 V and 1.95 V. The
cut was therefore not the cause. Once the switch stops, the choke current (about 0.5 mA, 0.24 pJ
in 1.85 uH) and the tank's energy ring into C1 with nothing to discharge it at the next turn-on.

The fix is a damping capacitor in `soft_cap`: a 22 um square MIM (about 1 pF) from the drain to a
2 um nfet that `en_b` turns on. Scratch decks with the capacitor ahead of the cell gave 1.12 V at tt
for 1 pF and 2 um, and 1.47 V for 0.47 pF and 4 um. The committed schematic gave 1.31 V at ff_cold
(420 MHz, commit 3207db1), below the 1.37 V of normal operation there. While `en` is high the
nfet is off and the capacitor floats on its bottom plate, which adds about 14 fF in series with
Cdamp to the drain (extracted `soft_cap`).

With the three cells extracted, the drain peaks at 1.36 V after `en` falls (ff_cold, 420 MHz), and
at no more than 1.17 V at the other corners (clean-clone `.ci/run` of commit 74be8be).

## Unit clear through a delay

The unit latches clear through about 50 kohm of res_high_po and a 100 fF MIM, about 3 ns to half
supply, so that a pulse running when `en` falls ends normally. The master latches clear at once
and their clock is held off, so the units take code 0 at the next low half of the carrier. The
delayed clear holds the gates low when the carrier is absent, and bounds the on-time when a
carrier stops high. At ss_cold the units miss the first low half, one more pulse starts, and the
delayed clear cuts it to 26 % of a period (420 MHz, `clear` bench in the clean-clone `.ci/run` of commit 74be8be).
The damping capacitor holds the drain at 1.06 V there, so the cut pulse does no harm.

A copy of the predriver without the four master clears (scratch run of the `enable` bench at tt,
masters forced set) still passed, because the delayed unit clear outlasts the first high half of
the carrier, in which the masters take the code pins. The master clears serve the clean stop of
the `clear` bench, not the power-up case.

## Code sweep on settled bits

The `codes` bench held each code for 70 ns with the data toggling every bit, and measured each
code on spans that began 8 ns after a tone change, before the tank and match envelope had settled.
Its 14 to 15 step read 0.004 dB where steady runs gave 0.098 and 0.077 dB. Each code is now held
for two bits, one on each tone, and measured on the last 24 to 27 ns of each bit, 25 ns after the
later of the tone change and the code step. The steps land 0.30 to 2.68 ns after the reference
edge, one carrier period of arrival times. The deck runs 1553 ns.

On the first cut (schematic, unit W = 1.3 um) the new sweep read code 15 at -9.157 and -10.003 dBm,
against -9.161 and -10.000 dBm from the steady `pa` runs, and the 14 to 15 steps at 0.098 dB
(420 MHz) and 0.077 dB (440 MHz), the steady runs' values.

On the design of commit 64bbd5b, with the three cells extracted, the sweep of the clean-clone `.ci/run` of commit 64bbd5b
agrees with steady `pa` runs at codes 14 and 15 (`signoff sim signoff/reeftx.toml pa --corner tt
--at code=14,15`, same commit) within 0.006 dB:

| Code, tone | Sweep (dBm) | Steady (dBm) | Difference (dB) |
|---|---|---|---|
| 14, 420 MHz | -8.4779 | -8.4742 | -0.004 |
| 15, 420 MHz | -8.4276 | -8.4240 | -0.004 |
| 14, 440 MHz | -9.4558 | -9.4498 | -0.006 |
| 15, 440 MHz | -9.4179 | -9.4119 | -0.006 |

Both measure the 14 to 15 step at 0.050 dB (420 MHz) and 0.038 dB (440 MHz), and 0.038 dB is the
sweep's smallest step.

## Switch size, code span and efficiency

The stretch efficiency wants a wider unit and the code span a narrower one. The span is set by code
1, a single unit against R_E, and the efficiency by code 15, fifteen units in parallel, so with
binary weights the two move against each other. Each row below comes from
`tools/switch_trade.sh W C1` on schematic netlist copies with every unit at W and C1 at the side
given (commits c283572 and 8adef1a, damping capacitor included). Efficiency is at ss_hot, total
power and span at tt.

| Unit W (um) | C1 (um) | Efficiency, 420 / 440 MHz (%) | Total power (mW) | Code span (dB) |
|---|---|---|---|---|
| 1.3 | 7.6 | 62.8 / 65.7 | 0.467 | 10.02 |
| 2.2 | 7.3 | 69.5 / 71.6 | 0.501 | 6.98 |
| 2.6 | 7.1 | 71.0 / 72.9 | 0.514 | 6.16 |
| 3.0 | 7.0 | 72.1 / 74.0 | 0.526 | 5.48 |

The `fsk` and `codes` runs had the predriver's output pfet at 0.64 um. The `pa` runs had it at
1.0 um, except at W = 3.0 um. At W = 2.2 um a scratch run with the 0.64 um pfet also gave 69.5 % at
420 MHz, so the table does not depend on it.

The 70 % stretch with a point of margin needs about W = 3 um, which puts the span near 5.5 dB,
below the specification's 6 dB. Three attempts at the stretch were recorded besides the width: doubling the unit's output
inverter (1.28/0.84 um) gained only 0.1 point at W = 2.2 um, C1 from 6.4 to 7.6 um moved the
efficiency by under 0.4 point at W = 2.4 um (both scratch netlist copies, `pa` at ss_hot), and
the 1.0 um output pfet of the final predriver changed nothing on the schematic. The switch's edges
and its turn-on voltage are therefore not what limits it. The unit is
W = 2.2 um. Extracted, the unit measures 366 ohm at tt (`switch_block`), 15 % below the
schematic's 431 ohm, because Magic's devices carry no nrd and nrs, so the extracted span is lower
than the schematic's. Its extracted figures are in the README.

## C1 after extraction

Extraction added about 35 fF to the drain: 32 fF in the switch array's drain strap over
the unit row (`switch_block` drain_cap_ff 58.6 fF extracted against 26.6 fF on the schematic at
tt, pitch 4.6 um) and the damping capacitor's floating bottom plate. With C1 left at 7.6 um (and the switch array still at a 5.52 um pitch) the
drain turned on at 0.23 V (420 MHz) and 0.27 V (440 MHz) at tt, against 0.107 and 0.064 V on the
schematic at W = 2.2 um. Scratch runs of C1 at 6.6, 6.0 and 5.4 um (the extracted soft_cap
netlist with the MIM resized) gave 0.169, 0.139 and 0.116 V at 420 MHz with the efficiency within
0.1 point, so C1 became 5.2 um (about 60 fF, 78.6 fF with its wiring in `cap_block` at tt).

## Predriver energy after extraction

The extracted predriver took 869 fJ a carrier cycle at tt (`driver_block` in the clean-clone `.ci/run` of commit
64bbd5b), against 425 fJ on the schematic with the earlier 0.64 um output pfet (`signoff sim
signoff/predriver.toml driver_block --corner tt --schematic`, commit c283572). The car_buf trunk
carries 49 fF of wiring, clk_b 21 fF and clk 8.5 fF, and all of them switch every cycle. The
resize for the code steps and for matching (below) raised it to 1104 fJ (clean-clone `.ci/run` of
commit 2ea8335), about 490 uW at 440 MHz, nearly three times the 170 uW that the architecture's
budget gave the predriver and gates, and the largest part of the core's power. The total power is
0.833 mW at tt in the same run, against the 1.2 mW limit. The extracted gate duty is 49.6 % at tt.

## Strap resistance

Sign-off extracts capacitance only. One run with the switch array extracted with resistance as
well (`tools/switch_rc.sh`, pa bench at ss_hot, commit 46f7f36) gave 67.2 % (420 MHz) and 69.8 %
(440 MHz), against 70.0 % and 72.2 % from the capacitance-only pa rows of a `signoff run` of the
same commit. The loss of about 2.5 points is far more than the drain and source straps alone
explain (metal 3 and 4 over 69 um, well under 1 ohm), so most of it must sit in the device
connections that Magic's resistance extraction splits out. It has not been traced further. The
stretch efficiency (70.4 % at ss_hot in the clean-clone `.ci/run` of commit 2ea8335) is therefore met on the
capacitance-only extraction alone, while the binding 50 % row keeps about 17 points of margin
either way.

## Code steps cut a pulse at slow corners

With the predriver extracted, the `codestep` bench cut a gate pulse at a 7 to 8 step. The
clean-clone `.ci/run` of commit 64bbd5b measured 10.5 to 17.9 % at ss_cold and 17.7 to 20.6 % at
ss_hot for code arrivals 0.3 to 0.9 ns after the reference edge, against 46.3 to 47.6 % at tt and
ff_cold. The schematics pass the same case (46.3 % at ss_cold, 0.9 ns, `signoff sim
signoff/reeftx.toml codestep --corner ss_cold --at code_delay=0.9e-9 --schematic`, commit
74be8be), so the cause lay in the drawn predriver.

Attempt 1 took it for a race between the masters opening and the far units closing. Doubling the
clk_b inverter's nfet to 0.84 um and halving the clk NOR's pfets to 0.42 um made ss_cold worse (3.7
to 16.2 %) and ss_hot mixed (14.0 to 35.0 %), and was taken back.

A record of the ss_cold, 0.9 ns case with the latch nodes probed (a copy of the bench's run folder
at commit 56a506c) showed the real cause. clk_b rose 0.76 ns after car_buf fell, because the 0.55
um pfet of its inverter drives 15 clock gates, 21 fF of trunk and 2.5 fF of coupling to car_buf.
That left about 0.54 ns for a unit to take its bit before car_buf rose again. A 0 reached `hold`
in 0.44 ns, but a 1 took 1.1 to 1.4 ns, because `hold` rises through the keeper F's 0.5 um long
pfet. At the 8 to 7 step bit 0 came back with a 640 ps first pulse, and at the 7 to 8 step bit 3
came on two cycles late. Trials on copies of the extracted netlist in the same case, run with
ngspice directly and without the start-up file that `signoff` writes:

| Change | Result |
|---|---|
| F's pfet 0.84/0.3 um | the latch no longer takes a 0: gates keep running at the old code |
| F's pfet 0.84/0.5 um | bits change one cycle earlier, but with 515 to 667 ps pulses |
| clk_b inverter 1.65/0.84 um | shortest pulse at a step 979 ps (43 %) |
| clk_b inverter 1.65/0.84 um, F's pfet 0.42/0.3 um | shortest pulse at a step 1046 ps |

Attempt 2 drew the last of these. `signoff sim signoff/reeftx.toml codestep` (all corners, the
three arrival times) then gave 44.6 % at ss_cold, 45.6 % at ss_hot, 46.4 % at tt and 47.6 % at
ff_cold, 0.3 ns (the other ff_cold runs were stopped for the next change). The resize
for matching below then raised the gate duty to 57 % at ss_hot, and the shortest low time at a
step fell to 40.8 % there (same command, scratch run before the NAND pfet was widened). With the
NAND pfet at 0.84 um, the design of commit b821e04 gives 45.1 to 47.5 % over all twelve runs
(same command at that commit), and the row is met.

## Gate skew under mismatch

The predriver's 15 gate edges spread by 0.13 ps at tt without mismatch, but by 52 to 118 ps over 30
mismatch samples of `driver_block` (clean-clone `.ci/run` of commit 64bbd5b). The kit draws a
threshold sigma of about 35 mV for a 0.42 x 0.15 um nfet (ten devices in one DC run). Shifting one device of one unit by 30 mV
in the extracted netlist at tt moved that unit's gate rise by 11.3 ps for the NAND's carrier nfet,
2.5 ps for the output pfet and 0.4 ps for the NAND's hold nfet, and its gate fall by 8.2 ps for the
NAND's carrier pfet and 3.2 ps for the output nfet. The carrier nfet weighs most because car_buf
rose slowly (550 ps from 10 to 90 %, a 1.68 um pfet on 49 fF of trunk and 15 NAND inputs) and the
NAND switched late in that rise, at 1.0 to 1.25 V, where car_buf moved only about 2.4 mV a ps.

Attempts on copies of the extracted netlist of commit 56a506c, run on the three worst samples of the 30 (10, 2 and
15, at 117.6, 116.6 and 113.1 ps), then the drawn design on all 30 (`signoff sim
signoff/predriver.toml driver_block --corner tt --samples 30`):

| Attempt | Change | Spread |
|---|---|---|
| 1 | carrier buffer 2.5 times wider (1.26/0.64 um, then 4.2/2.1 um) | 98.3, 93.9, 78.5 ps |
| 2 | 1, and NAND nfets 0.84 um | rise 15.9 to 22.3 ps, fall 18.9 to 27.4 ps |
| 3 | 1, and NAND nfets 1.26 um | rise 11.6 to 16.8 ps, fall 19.6 to 28.2 ps |
| 4 | 2, and output nfet 0.64 um | rise 16.0 to 22.4 ps, fall 12.5 to 16.7 ps |
| 5 | 4, and NAND carrier pfet 0.84 um | rise 16.8 to 23.7 ps, fall 7.2 to 10.1 ps |
| drawn | 1, carrier nfet 1.26 um, hold nfet 0.84 um, output nfet 0.64 um | 14.1 to 29.1 ps, 12 of 30 above 20 ps; in the worst, sample 16, the fall edges spread by 29.1 ps and the rises by 9.7 ps |
| drawn | and the NAND's carrier pfet 0.84 um (commit b821e04) | 9.6 to 18.7 ps, met |

The rise and fall figures of attempts 2 to 5 are the steady edges. In those attempts the first
edge after the clear spread by 51 to 92 ps, because the wider hold nfet slowed the first write of
`hold` through the keeper's long pfet. The drawn design writes it through the shorter pfet of the
code-step repair: in its two worst samples (15 and 3) every rise spreads by 18.6 and 18.0 ps and
every fall by 11.0 and 12.0 ps, the first edges included. The price is energy: 1104 fJ a cycle
at tt against 869 fJ, and the duty at tt is 48.7 to 49.7 % over the samples. The wider first stage of the carrier
buffer still loads the tone select lightly: a 100 ps ramp into the `car` pin of the extracted
predriver of the CI run of commit 6c3601b draws 4.4 fF at tt (a scratch deck that integrates the
pin current over the edge), under the 10 fF that the schematic's comment allows.

## Gate pulse with the carrier 150 ps early

At ss_cold with the 440 MHz carrier 150 ps early, the shortest gate pulse at a data edge was 39.7 %
(clean-clone `.ci/run` of commit 64bbd5b), against 42.8 % on the first cut's schematic. Attempt 1,
the 1.0 um output pfet, raised the nominal ss_cold case from 42.7 % (a `signoff run` of commit
46f7f36) to 44.6 % but left this one 0.3 point short. Attempt 2 is the predriver resize above:
the sharper car_buf edge and the stronger NAND pull-down start the gate pulse earlier, and the
case gives 43.3 % (`signoff sim signoff/reeftx.toml edge --corner ss_cold --samples 0 --at
skew=-150e-12,150e-12`, commit b821e04). The same runs print a third-cycle period error of 1.07 %
(150 ps early) and 2.20 % (150 ps late), which the tone-settling row does not hold at these skews.

## Code arrival window

The first flow of the sequencer (stock clock tree, code outputs left unbuffered) put the code pins
0.537 to 1.662 ns after the reference edge at the core, over its slow (ss, 1.60 V, 100 C) and fast
(ff, 1.95 V, -40 C) corners with a 5 % derate, against a window of 0.3 to 0.9 ns that the
`codestep` bench then covered: setup slack -0.762 ns (`signoff sim signoff/reeftx.toml flow
--corner tt` on the tree of commit 0786ec3 with the sequencer added). The slow path was the core's
reference-to-`ref_clk` delay (0.251 ns), the clock port (0.05 ns), two levels of clock tree (0.47
ns) and the reset flip-flop's clock to output (0.89 ns). The flow's repair left the flip-flop at
dfrtp_1: dfrtp_2 and dfrtp_4 are slower into the 15 fF of the pin and the ramp's own logic.

Attempts:

1. Output buffers off (`BUFFER_PORTS_ARGS = -inputs`): 1.83 to 1.66 ns at the slow corner.
2. The window widened instead, if the predriver allows it. `signoff sim signoff/reeftx.toml
   codestep --corner CORNER --at code_delay=...` on the same tree swept the arrival. With the
   bench's earlier data pattern (7 to 8 on the 440 MHz tone only, 8 to 7 on the 420 MHz one) it
   ran 1.0 to 2.0 ns in 0.1 ns steps at ss_cold, 1.2, 1.5 and 1.8 ns at ss_hot, and 1.0 to 2.0 ns
   in 0.2 ns steps at tt and ff_cold. With the bench changed to step 7 to 8 and back on both
   tones, it ran 0.3 to 1.9 ns in 0.2 ns steps at all four corners, then 1.55, 1.6 and 1.65 ns
   at tt and ff_cold. Every gate pulse
   stayed at 45 % or more except at 2.0 ns at ss_cold (24.7 %), but the gates ran one cycle of
   code 15, 12 or 11 at a 7 to 8 or 8 to 7 step at 1.7 ns at ff_cold, 1.8 and 1.9 ns at tt and
   2.0 ns at ss_cold: the masters' closing,
   where the code's rising bits are taken one cycle before its falling bits. 1.55, 1.6 and 1.65 ns
   were clean at ff_cold and tt. The pulse row alone could not see this, so the `codestep` bench
   now also counts the carrier cycles at neither the old nor the new code (`step_stray_cycles`,
   row `code_step_stray`, at most 0), and the window is 0.3 to 1.5 ns, 0.15 ns clear of the
   earliest closing.
3. The stock tree builder puts a leaf level under its root buffer even for the sequencer's nine
   registers, whatever its cluster size and diameter. A post-CTS step (`flow/one_level_clock.tcl`)
   moves the registers onto the root buffer, takes the leaf buffers out and repairs timing. With
   the window's SDC this gave 1.601 ns, because synthesis had merged the code pins' register with
   the ramp's state and the worst bit drove 30 fF of pin and logic. The code pins now have a
   register of their own, kept apart as its own module (`power_ramp_code_register`), and the
   code arrives 0.487 to 1.492 ns after the reference edge: setup slack 0.0083 ns, hold slack
   0.145 ns, no route violation (`flow` bench in the clean-clone `.ci/run` of commit dfddf2f).
4. Two errors in the constraints, found on reading them again, cost and gained about as much as
   that slack. The benches loaded `ref_clk` with a clkbuf_2, while the flow's root buffer is a
   clkbuf_8 (3.9 fF against 2.2 fF), so the measured latency was about 10 ps short: with the
   clkbuf_8 in the `select_block` bench and the whole-path fixture it is 248.4 ps at ss_cold and
   134.6 ps at ff_cold. And the clock port's driving cell (inv_2) added its own delay, 0.05 ns at
   the slow corner, to a latency that already holds the core's `ref_clk` driver; the port now
   takes the edge that the same bench measures (`ref_clk_rise_ps`, 20 to 80 %, 80.5 ps at ss_cold
   and 52.3 ps at ff_cold) as its transition. The code then arrives 0.475 to 1.457 ns after the
   reference edge, with setup slack 0.0435 ns and hold slack 0.151 ns (`flow` bench in the
   clean-clone `.ci/run` of commit 53fc0eb). The heavier clock load raised the whole core's power
   at tt from 0.833 to 0.834 mW and moved no other transistor row by more than 0.001 of its unit.

The planted layout fault (a bit-2 unit tapped from the bit-3 trunk) gives 33 stray cycles at tt
(`signoff sim signoff/reeftx.toml codestep --corner tt --at code_delay=0.9e-9` on a patched copy),
while the pulse row still passes it, so it is planted in the whole path's configuration too.

## Sequencer flow set-up

The flow script runs the kit's stock OpenROAD flow on sky130hd with both Liberty corners at once,
a 5 % derate early and late, a hold margin of 0.05 ns and a setup margin of 0.02 ns. The clock's
source latency is the core's reference-to-`ref_clk` delay from the `select_block` bench with the
flow's root clock buffer as load (248.4 ps at ss_cold plus 5 %, 134.6 ps at ff_cold less 5 %), and
the clock port's transition is that bench's `ref_clk` edge, so every arrival counts from the reference
edge at the core. `enable`, `target` and the reset release are taken as registers on `ref_clk` in
the SoC, and the first step comes 16 periods after `enable`, so their paths have a whole period.
Each corner's final timing is read in its own OpenROAD session with its own Liberty and the
routed parasitics.

## Model bench set-up faults

Two faults in the model's own testbench were found while the model was first compared with the
transistors at tt, and both are fixed.

- The testbench changed `data` on the reference edge itself, the same moment at which the model
  samples it, so the tone did not alternate and the total power read as the 440 MHz tone's
  alone (0.773 mW). Data now changes 5 ns after the edge, as in the benches, and the total reads
  0.783 mW, the mean of the tones.
- Icarus looks for an included file in the folder it runs in before the `-I` folders, so a stray
  `reeftx_params.svh` there silently replaced the corner's parameters. The model bench compiles
  in the corner's own folder, which holds that corner's parameters, and the plot script in an
  empty temporary folder. Up to commit d65a743 the plot script only wrote its program there and
  still compiled in the folder it was called from.

## Deck timings

Each deck's wall time a run in the clean-clone `.ci/run` of commit 2ea8335, with the switch array, predriver and
soft cap extracted and eight runs at once on eight cores (`python3 tools/deck_times.py
build/signoff/reeftx/spec`). Seconds a run include the deck's start-up. The whole CI run took
2934 s on this machine, over its 30-minute aim, and the single 1553 ns `codes` run alone took
22 minutes. The run of commit 74be8be, before the predriver resize, took 3230 s, with 1644 s for
`codes`. A second clean-clone run, of commit 6c3601b (documents only on top of
2ea8335), gave the same figures in 3802 s, with 1700 s for `codes`: the times vary by a quarter
from run to run on the same machine.

| Bench | Runs | Simulated ns a run | Seconds a run | Seconds per ns |
|---|---|---|---|---|
| pa | 8 | 150 | 232 | 1.55 |
| edge | 22 | 175 | 237 | 1.35 |
| codes | 1 | 1553 | 1343 | 0.86 |
| fsk | 4 | 1050 | 852 | 0.81 |
| startup | 4 | 1400 | 463 | 0.33 |
| codestep | 12 | 215 | 327 | 1.52 |
| clear | 8 | 114 | 193 | 1.69 |
| enable | 4 | 120 | 124 | 1.04 |
| driver_block | 30 | 30 | 67 | 2.23 |
| select_block | 30 | 108 | 25 | 0.23 |
| buffer_idle | 60 | no transient | 1 | |
| loop | 4 | no transient | 1 | |

The clean-clone `.ci/run` of commit dfddf2f, which adds the model, the sequencer and its flow and
four planted faults, took 2016 s in all on the same machine: 1204 s for the rows of the whole
path and 755 s for the faults, 586 s for `codes`, 125 s a `codestep` run, about 115 s a corner
for the `model` bench, 65 s for the flow and 37 s for the sequencer's benches. Every deck ran
2.1 to 3.4 times faster a simulated ns than in the table above, with no change to the decks that
would explain it. The machine's load during either run was not recorded, and the 30-minute aim is
judged on the slower figures. The layout fault's rerun of the twelve `codestep` runs takes most of the
faults' time.

The decks with the whole core run at 0.8 to 1.7 s per simulated ns, up to two and a half times the
schematic's 0.67 s per ns (one `pa` run at tt on the first cut), mostly because of the predriver's
1150 extracted capacitors. The `codes` deck sets the run's length, so the next saving is to split
it or shorten its bits. On a machine with two cores the same decks would take well over an hour.

## Carrier buffer standby

While `en` is low the carrier buffer's bias is off and its output rests low. An inverter makes
`en_b` from `en`. `MNoff` (1.0 um) pulls the first stage's gate to vss, so the replica and the
first stage carry no crowbar current, and the four inversions hold `out` low. A transmission gate
(`MNpass`, lvt, and `MPpass`, 0.42 um each) between `fb` and the bias resistor opens at the same
time, so no current flows from the replica's output, now at vdd, through the resistor into the
held gate. The carrier still reaches the gate through Cc, and with the pull-down on, the gate's peaks
reach 0.35 V at tt and 0.38 V at ss_cold, about 0.4 V under the first stage's trip point. The core's two buffer
instances take the core's `en`, and the block benches tie `en` to vdd.

The first version switched the bias resistor with the lvt nfet alone. Since `fb` swings rail to
rail with the carrier, the nfet cut off the top of that swing and pulled the bias down. The
duty fell from 51.5 to 43.0 % at tt and from 51.1 to 26.2 % at ss_cold, with the delay rising
from 318 to 857 ps at ss_cold. The transmission gate restores the swing. A wider gate (1.0 um)
moved the duty by less than 0.15 point and drew 1.5 uA more, so the minimum size was kept.

| Figure | tt before | tt | ss_cold before | ss_cold |
|---|---|---|---|---|
| `buffer_block` duty (%) | 51.48 | 51.03 | 51.14 | 49.82 |
| `buffer_block` delay (ps) | 192.0 | 198.8 | 317.7 | 340.5 |
| `buffer_block` supply current (uA) | 32.4 | 33.7 | 29.1 | 29.7 |
| `loop` phase margin (deg) | 92.9 | 91.0 | 100.2 | 98.0 |
| `buffer_idle` highest resting output, 30 samples (V) | 7.8e-7 | 7.8e-7 | | 2.8e-9 |
| `edge` pulse_min_pct | 45.64 | 46.09 | 47.41 | 46.07 |
| `edge` select_margin_ns | 0.927 | 0.916 | 0.776 | 0.745 |
| `edge` period_error_pct | 1.023 | 1.007 | 0.948 | 0.896 |
| `startup` settle_ns | | 405.0 | | 416.5 |
| `startup` settle_from_en_ns | | 17.0 | | 30.0 |
| `standby` standby_uw | | 1.91 | | 1.49 |

Each figure comes from `signoff sim signoff/reeftx.toml BENCH --corner C` on the schematic
buffer, with the switch array, predriver and soft cap extracted. The "before" columns are the
same commands on commit bb01943, and `edge` ran with `--samples 0`. The `buffer_idle` figure before the change at ss_cold was not
run. The operating point is the same with `en` high, so the 30 resting-output samples at tt
match the earlier run exactly. `standby` gives 2.35 uW at ff_cold.

Since `en` low now also stops the buffered carrier, a clear in the middle of a gate pulse can
end that pulse early. The `clear` bench (`--at tone=0,1`) gave a last pulse of 47.4 % and a drain
peak of 1.130 V at tt, and 44.6 % and 1.282 V at ff_cold (420 MHz, the worse tone),
below the 1.36 V recorded before at ff_cold, with every gate under 0.3 mV after the clear.

The `standby` bench holds `en` low at code 15 with both carriers, the reference and the data
running, and averages the core's supply power over two reference periods. The sequencer's clock
buffer, which `ref_clk` drives, is fed from its own branch of vdd in the fixture, so its power is
left out. `ref_clk` keeps its 50.0 ns period and swings 1.85 V at tt, while both buffered carriers,
the selected carrier and the switch gates stay under 0.1 mV. With the buffers at rest,
`car_sel` is still, so the predriver of this core draws almost nothing in standby either. The
third `startup` case holds `en` low for 200 ns with the supply up and the carriers running, then
raises it, and `settle_from_en_ns` counts from that rise until every later buffer period swings
rail to rail at 45 to 55 % duty.

## Stopped carrier

The `stop` bench runs the whole core at code 15 with `en` high. After 34 cycles the selected
carrier's pin is held at the level it already has, in the middle of the high half (`stop` = 0) or
of the low half (`stop` = 1), and released ten cycles (23.8 ns) later at the same phase, so the
edges that follow are the source's own, through its 1 kohm. `measure/stop.py` prints the drain peak
from the stop until four periods after the gates switch again (`drain_peak_stop_v`), and the
shortest switch-gate pulse within those four periods (`pulse_after_restart_pct`), where a runt
counts as 0 %. It also prints the time from the release to the first gate rise (`resume_ns`).
Results on this core (`signoff sim signoff/reeftx.toml stop --corner C --at stop=0,1`):

| Corner | Case | Drain peak before (V) | Drain peak after the stop (V) | Gate pulse after restart (%) | Gates resume after (ns) |
|---|---|---|---|---|---|
| tt | stopped high | 1.285 | 5.386 | 38.6 | 9.8 |
| tt | stopped low | 1.285 | 2.426 | 43.9 | 1.2 |
| ff_cold | stopped high | 1.422 | 5.221 | 41.4 | 7.2 |
| ff_cold | stopped low | 1.422 | 2.707 | 46.0 | 1.0 |
| ss_cold | stopped high | 1.167 | 5.894 | 20.5 | 10.6 |
| ss_cold | stopped low | 1.167 | 2.172 | 34.8 | 1.5 |
| ss_hot | stopped high | 1.147 | 5.435 | 26.4 | 10.4 |
| ss_hot | stopped low | 1.147 | 2.145 | 39.3 | 1.5 |

Stopped high, the switch stays on until the AC-coupled gate decays to the trip point (12.5 ns),
as in the stopped-carrier sweep. The pulse bound of the predriver is meant to end that pulse.
Both cases miss the 1.8 V drain limit on this core.

The carrier buffer itself sets the restart figure. Held high for 24 ns, the coupling capacitor
settles with the pin at 0.8 V, so on restart the gate swings from 0.8 V below its bias up to the
bias. The first stage does not trip until the bias loop, slewing on about 5 uA through the
190 kohm resistor, has moved the gate by the offset, which takes about four cycles. The gates
then start with a 38.6 % pulse at tt and 20.5 % at ss_cold, where the loop is slowest, and reach
45 % after about four more cycles. Stopped low, the swing sits above the bias instead, and the
first low pulses are 43.9 % long at tt and 34.8 % at ss_cold.

### Restart pulse attempts

The bias loop cannot both hold its level through a ten-cycle stop and settle quickly. While the
pin is held, the replica's output sits at one rail and the gate moves at the loop's slew rate,
about 26 mV/ns at ss_cold with 190 kohm, so after the 23.8 ns stop the gate's swing sits about
0.3 V below its centre (stopped high) or 0.37 V above it (stopped low). After the restart the
swing still straddles the replica's trip point, so the loop corrects only through the small change
in duty, about 40 mV a cycle at ss_cold. The gate pulses then grow from 25 % after a stop high,
and the low pulses grow from 30 % after a stop low, over four or more cycles.

Three attempts were made on the buffer's schematic. Each was committed on its own and run with
`signoff sim signoff/reeftx.toml stop --corner ss_cold,ss_hot,tt,ff_cold --samples 0` (both stop
cases). None kept the other rows, so the buffer was put back as it was at d57bdf5. Shortest gate
pulse after the restart (%):

| Run | ss_cold high | ss_cold low | ss_hot high | ss_hot low | tt high | tt low | ff_cold high | ff_cold low |
|---|---|---|---|---|---|---|---|---|
| as built, d57bdf5 | 25.03 | 30.00 | 28.59 | 37.01 | | | | |
| (1) bias resistor 950 kohm, daea08d | 48.60 | 38.46 | 46.79 | 40.67 | 48.69 | 42.92 | 49.65 | 44.56 |
| (2) with a pull-down diode path, 162bab0 | 43.99 | 40.73 | 49.40 | 42.11 | 48.76 | 43.94 | 47.02 | 44.90 |
| (3) with a start-up fast path, edd084b | 43.94 | 40.85 | 49.40 | 42.24 | 48.70 | 44.02 | 47.19 | 45.06 |

The as-built row ran at ss_cold and ss_hot only. The drain peaks moved by less than 0.02 V in
every attempt (1.511 V stopped high and 2.759 V stopped low, both at ff_cold, in attempt (3)).

- (1) `Rb` went from 210 to 1050 um (about 950 kohm), so the gate drifts about five times more
  slowly in a stop. A stop high then passes at every corner, but a stop low gives 38.46 % at
  ss_cold. The bench starts the carrier from the operating point, with the gate at the replica's
  trip point, and with the slower loop the gate's low level is still about 0.1 V above its settled
  value when the stop comes, which adds to the upward drift of a low stop. The upward current
  (vdd less the gate) is also about 1.4 times the downward one at ss_cold. Scratch runs at ss_cold (the signoff run
  decks with only the resistor edited, ngspice in signoff's compatibility mode) gave 35.3 and
  37.0 % at 570 kohm and 45.7 and 37.3 % at 1.36 Mohm (stop high, stop low), and 36.1 % for a
  stop low at 1.9 Mohm, so no single value passes both cases. The `buffer_block` bench, run on a copy of
  that commit, gave 50.44 % duty, 226 ps and 43.0 uA at tt, and at ss_cold and ss_hot it stops because the bias has
  not settled within its record (46.3 to 45.7 % at ss_cold).
- (2) A pull-down path beside `Rb`, a diode-connected nfet `MNd` (0.42/0.15 um) in series with
  `Rd` (about 950 kohm) from the gate to `fb_pass`, conducts only while the gate is above `fb` by
  a threshold, so the bias comes down about as fast as it goes up. The row is met (40.73 %), but
  only because the path moves the loop's balance: at ss_cold the buffer's output duty settles near
  40 %. `startup`, run at ss_cold only, gives no value (the running case is at 38 to 42 % from 175 to 290 ns,
  not settled by the end of its 300 ns record), so `startup`, `gates_without_carrier` and
  `settle_after_enable` are not measured there. `buffer_idle` with 30 samples at tt and ss_cold
  gave 7.78e-7 V at most, as before.
- (3) As (2), with a fast bias path for start-up only: `MPs` (0.42/0.15 um) and `Rf` (190 kohm)
  from `fb_pass` to the gate, with the gate of `MPs` on `en_late`, which `Rs` (about 1 Mohm) and
  `Cs` (12 um MIM, about 300 fF) delay from `en`, so the path is on for about 250 ns after `en`
  rises (an estimate from the time constant) and off in the stop bench, where `en` is high from
  the start. The row is met (40.85 %). `startup` (all four corners) gave a
  settle time of 160.0 ns and 31.3 ns from `en` at tt and 150.4 and 19.9 ns at ff_cold, but no
  value at ss_hot and ss_cold, where the output duty stays at 36 to 41 % from 127 to 298 ns in the
  running case. `buffer_block` gave 48.85 %, 255 ps and 53.3 uA at tt, against 51.03 %, 199 ps
  and 33.7 uA for d57bdf5 (same command on a copy of that commit), and at ss_cold and ss_hot it
  stops with the bias not settled (42.2 to 41.5 % at ss_cold).

The `startup`, `buffer_block` and `buffer_idle` figures come from `signoff sim
signoff/reeftx.toml BENCH --corner C --samples 0` (30 samples for `buffer_idle`) on the
attempt's commit. `standby`, `loop`, `edge` and `fsk` were not run for any attempt, and `startup` not for (1), since
each attempt had already broken `startup` or `buffer_block`. Two other directions were tried in
scratch runs at ss_cold only and not committed. A smaller `Rb` (63 kohm) restores the bias faster
but still in steps, and gave 28.4 and 36.0 %. A window of two lvt nfet diodes (2 um) from the gate
to a 1 pF node held at the gate's average through 900 kohm lifted the low level by only 0.08 V
after a stop high and cut the swing after a stop low from 0.73 to 0.65 V, for 18.0 and 30.1 %.

A fix needs a restore that moves the gate by about 0.3 V within one cycle of a restart and does
nothing to the normal swing of about 0.37 V either side of the bias, which calls for a clamp level
that tracks the replica, not a threshold voltage. Holding the predriver's trunk off until the
buffer has recovered would cover a stop high only, where the pulse bound fires.

## Damping a stop in the low half

After a stop in the low half the drain rings up about 1.5 ns after the missed rising edge (1.9 ns
after the last turn-off), slewing at about 4.4 V/ns as it passes 1.8 V. The damping switch must be
on within about 0.3 to 0.6 ns of the missed edge, and nothing may fire in normal operation, where
the drain peaks at up to 1.45 V (ff_cold, extracted). Three attempts were made and none meets the
limit at every corner. Each was simulated with `signoff sim signoff/reeftx.toml stop --corner C
--at stop=1` on a scratch copy of the tree, outside the repository, in which `soft_cap` was taken
from its schematic and gained a `vdd` port (`Xcap drain vss en_b vdd soft_cap`). The reference
runs below use the same set-up with the committed `soft_cap`, so they differ from the extracted
figures of the previous section. Only 420 MHz was run.

| Run | Stop low, tt (V) | Stop low, ff_cold (V) | Normal peak, tt (V) | Normal peak, ff_cold (V) |
|---|---|---|---|---|
| committed `soft_cap` from its schematic | 2.610 | 2.931 | 1.367 | 1.524 |
| (a) first detector, reference node without a capacitor | 2.546 | | 1.340 | |
| (a) reference node with 200 fF | 2.162 | 2.295 | 1.324 | 1.472 |
| (a) weaker reference diode (L = 0.5 um), 4 um switch | 1.948 | 2.025 | 1.319 | 1.466 |
| (a) L = 1 um, 8 um switch | 1.861 | 1.923 | 1.307 | 1.452 |
| (a) L = 2 um, 8 um switch, best | 1.773 | 1.809 | 1.306 | 1.451 |
| (b) timer on the other carrier | 2.610 | 2.931 | | |
| (c) pfet clamp on the drain, 20 um | 2.055 | 2.180 | 1.281 | 1.418 |

### (a) Drain-level detector

A pfet `MPdet` (8 um) has its source and body on the drain and its gate on a reference `refp`,
and its drain `det` is held low by two 20 um long nfets in series. A second damping switch,
`Mdamp_level`, in parallel with `Mdamp` and driven by `det`, turns Cdamp on once the drain
passes `refp` plus a pfet's source-gate voltage. `refp` is a diode-connected 0.42 um pfet from vdd
on about 0.7 uA from four 20 um long nfets in series, so both pfets share their threshold and
the trip follows the process and temperature. A DC sweep of the detector alone, with single
80 um and 40 um long nfets in place of the stacks (drain swept, `det` at 0.6 V), put the trip of the first two
detector rows at 1.62 V at tt, 1.80 V at ff_cold, 1.48 V at ss_cold and 1.39 V at ss_hot. The trip also follows vdd, which is why ff_cold is highest.

- Without a capacitor on `refp` the 8 um pfet's gate capacitance coupled the drain's swing into
  the weak reference, `det` never passed 0.24 V, and the peak fell only from 2.61 to 2.55 V. A
  10 um MIM (about 200 fF) on `refp` fixed it.
- With the reference held, `det` rose only after the drain had passed about 1.9 V, 0.1 ns late,
  because `det` needs a few tenths of a volt of overdrive on `MPdet` to charge. The weaker diode
  lowers `refp` and the wider switch needs less of `det`'s swing, which brought the peak to
  1.773 V at tt and 1.809 V at ff_cold.
- The margin in normal operation shrank with each step. In the best version `det` reaches 0.29 V
  at tt and 0.43 V at ff_cold at the normal peak, close to the 8 um switch's threshold, and
  mismatch was not run.
- The pfet's n-well and junctions add capacitance to the drain. The `pa` bench (`--at tone=0`)
  gave, against the committed cell: -8.354 against -8.185 dBm and 72.96 against 72.90 % at tt,
  -7.582 against -7.389 dBm and 74.45 against 74.66 % at ff_cold, with the normal drain peak
  0.06 to 0.07 V lower. C1 would have to be retuned for that capacitance, and that was not done.

The best version misses the 1.8 V limit by 9 mV at ff_cold, and its detector nearly turns on in
normal operation there. It was not drawn, so `soft_cap` is unchanged. Its devices were: `MPref`
pfet 0.42/2, `MNsink1` to `MNsink4` nfet 0.42/20, `Cref` MIM 10 x 10 um on `refp`, `MPdet` pfet
8/0.15 with its body on the drain, `MNload1` and `MNload2` nfet 0.42/20, and `Mdamp_level` nfet
8/0.15 from `damp_node` to vss.

### (b) Missing-edge timer on the other carrier

The carriers rise together on the reference edge, and in 50 ns the 420 MHz carrier has 21 periods
against 22 at 440 MHz. With 420 MHz selected, one 440 MHz period in every reference period holds no
420 MHz rise in normal operation, so a timer counting 440 MHz rises must wait for the third rise
without a selected rise. It then fires 2.17 to 4.44 ns after the missed edge, depending on the
phase between the carriers, while the drain peaks 1.46 ns after the missed edge (tt run above).
With 440 MHz selected, two 420 MHz rises suffice and the timer fires 0.11 to 2.49 ns after the
missed edge, inside the 0.3 to 0.6 ns needed for only about a sixth of the phases, before any
carrier skew. This attempt was decided by that timing and not simulated. Its figure is the
undamped peak, since the damping would turn on after it.

### (c) Clamp on the drain

A 20 um pfet with its source and body on the drain, its gate on the same `refp` (L = 0.15 um
diode) and its drain on vss conducts the ring's current directly, with no detector node to
charge. It gave 2.055 V at tt and 2.180 V at ff_cold. Its trip cannot be sharp, since the pfet's
current grows slowly with the drain voltage, so it already conducts at the normal peak, which fell
from 1.367 to 1.281 V at tt and from 1.524 to 1.418 V at ff_cold. It would cost output power in
every cycle, and the `pa` bench was not run with it.

### Outcome

The stop-low peak stays at 2.43 V at tt and 2.71 V at ff_cold on the committed core (extracted
soft cap), above the 1.8 V limit, and the best attempt, (a), reached 1.773 V at tt and 1.809 V at
ff_cold on the schematic soft cap. The limit would need the detector to act within about 0.05 ns
at 4.4 V/ns while staying off at 1.45 V, which leaves about 0.2 V for its whole spread over
process, temperature, supply and mismatch. A next try would retune C1 for the detector's
capacitance and reference the trip to the drain rail rather than to vdd.

## Failures in the standby and stop work

- The bias-off switch first used an nfet alone between `fb` and the bias resistor. It clipped
  the rail-to-rail swing on `fb`, and the buffer's duty fell to 43.0 % at tt and 26.2 % at
  ss_cold. A transmission gate replaced it (see Carrier buffer standby).
- The first `stop` measurement searched a fixed four periods from the release. After a stop high
  the gates switch again only 9.8 ns (tt) after the release, so it found no pulse at all. It now
  searches four periods from the first gate rise after the release and prints that delay.
- The stop bench's first record began 9.1 periods before the stop, and the measurement asked for
  ten periods of normal running, so it stopped with an error. It now takes eight.
- The level detector's reference followed the drain through the detector's gate capacitance
  until a 200 fF capacitor held it (attempt (a) above).
- Carrier restart after a stop high is open. The first gate pulses are 38.6 % at tt and 20.5 % at ss_cold
  (34.8 % after a stop low) against the 40 % that the restart figure asks for, set by the buffer's bias loop, which slews at about 5 uA
  through its 190 kohm resistor. A clear on loss of lock holds `en` low until the synthesizer has
  relocked, far longer than this recovery, so in the system the restart happens with the buffer
  in standby. The bench holds `en` high. Three attempts on the buffer are recorded under
  Restart pulse attempts.
- The recorded carrier-slide sweep was not built.

## Deck timings of the standby and stop benches

Wall time of single runs with `signoff sim ... -j 1` on this machine, with the switch array,
predriver and soft cap extracted, shared with other work:

| Bench | Simulated ns a run | Seconds a run | Seconds per ns |
|---|---|---|---|
| standby, tt | 200 | 50 | 0.25 |
| stop, tt, each case | 150 | 68 | 0.45 |
| startup, tt, three cases | 2000 | 251 | 0.13 |

## Bond wires, pads and the supply decap

Every whole-core bench now feeds the core through the fixture's bond wires. The supply source
and its 0.5 ohm stay on the board, and a 1 nH bond wire with a 50 fF pad (to board ground, at the
pad side) joins the board to each of the core's rails. The core's own vss is no longer the board
ground, so the switch current returns through the vss bond wire. The sequencer's clock load sits
on the core's rails. Sources, the off-core network and the antenna stay on node 0. Power is still
taken at the sources.

| Node | Meaning |
|---|---|
| `vdd_source` | supply source, as before |
| `vdd` | board end of the vdd bond wire, after the 0.5 ohm |
| `vdd_core`, `vss_core` | the core's rails at their pads |

Without decoupling, a scratch copy of the `pa` deck at tt (420 MHz, code 15) moved the core
supply (`vdd_core` less `vss_core`) by +101 and -69 mV about its mean. The predriver draws about
0.6 pC a carrier cycle in 0.2 ns edges, and `vss_core` alone bounced by -58 to +37 mV.

The decap is placed across the core's rails, so with the two bond wires it forms a loop of
2 nH. The impedance that the core sees, from (2 nH + 0.5 ohm) in parallel with the decap and its
series resistance, sets the choice:

| Decap | Resonance | At 420 / 440 MHz | At 840 / 880 MHz | Highest, 0.1 to 2 GHz | Gate area |
|---|---|---|---|---|---|
| 15 pF, undamped | 919 MHz | 6.7 / 7.2 ohm | 60 / 104 ohm | 167 ohm | 1900 um2 |
| 31.2 pF, undamped | 637 MHz | 9.3 / 10.5 ohm | 14 / 12 ohm | 80 ohm | 3900 um2 |
| 150 pF, undamped | 291 MHz | 4.7 / 4.2 ohm | 1.5 / 1.4 ohm | 17 ohm | 19000 um2 |
| 31.2 pF with 8.9 ohm (drawn) | 637 MHz | 6.9 / 7.3 ohm | 10.9 / 10.9 ohm | 10.9 ohm | 3900 um2 |

"Undamped" is 0.3 ohm in series, about the source and drain resistance of an nfet_01v8 decap.
A decap small enough to be cheap rings on the second harmonics, and one large enough to put the
resonance below the carriers costs about five times the area. We therefore put the resonance
near the geometric middle of 440 and 840 MHz and damp it to a Q near 1 with a series resistance
of sqrt(2 nH / C), which leaves the impedance nearly flat at 7 to 11 ohm from the carriers up.

The decap is drawn as ten stacks of two MIM capacitors, in two mirrored columns of five. In each
stack a cap_mim_m3_1 (`Clow`, 30 x 24.7 um, metal 3 to metal 4) carries a cap_mim_m3_2 (`Chigh`,
29.8 x 24.7 um, metal 4 to metal 5). The metal 4 between them is the top plate of `Clow` and the
bottom plate of `Chigh`, and is the plate node, while metal 3 and metal 5 are vss. Magic's rules
and the kit's KLayout deck accept the stack once `Chigh` is 0.2 um narrower than `Clow` on the
side of `Clow`'s metal 4 strip. That keeps it 1.36 um from the strip (cap2m.11 asks for 1.34 um)
and still over the whole of `Clow`'s top-plate contact (cap2m.8). A metal 4 bus in the middle
channel joins the `Clow` strips, and via4s tie each row's metal 5 to it. The `Chigh` strips on
the outer edges rise on metal 5 into a bar over the array, which drops through a via stack onto
the damping resistor. A tap strip under the left column makes the substrate vss.

The damping resistor `Rdamp` is one res_generic_m1 (2 x 140.8 um) under the middle channel,
from the plate stack down to the vdd pad below the array. A poly resistor would not make one
device. A res_high_po_5p73 at its shortest clean length (0.6 um) is about 107 ohm, mostly its
heads, so 8.9 ohm takes twelve of them. The res_generic_po generator puts the contacts about
2 um beyond the resistor body, and at 48 ohm per square that adds about 10 ohm at each end of a
9 um wide resistor, which the model does not see. The metal resistor is linear and has no heads,
but its temperature coefficient (3.2e-3 per K) and its corner widen the spread of the damping.

| Figure at 430 MHz, extracted | tt | ss_hot | ff_cold |
|---|---|---|---|
| Capacitance | 31.2 pF | 34.8 pF | 27.7 pF |
| Series resistance | 8.9 ohm | 12.3 ohm | 6.3 ohm |
| Resonance with 2 nH | 637 MHz | 603 MHz | 676 MHz |
| Q with 2 nH | 0.90 | 0.61 | 1.34 |

These come from `signoff run signoff/decap.toml -j 2` on commit 607979e (SIGNOFF PASS, DRC and
LVS clean). The extracted netlist holds 21 devices (20 MIMs and the resistor) and 1.33 pF of
wiring capacitance, against 96 nfet fingers and 12 resistors in the MOS decap drawn before. The
cell is 70.3 x 143.8 um, 10110 um2 against 6262 um2, since the stacked MIM holds about 4 fF/um2
and the nfet gate about 8 fF/um2.

At tt the figures are those of the MOS decap (31.2 pF, 8.9 ohm, 637 MHz, Q 0.90), so the
impedance table above holds. Over the corners the capacitance now follows the kit's MIM corner
(cap high at ss_hot, cap low at ff_cold) and the resistance follows the metal corner and the
temperature, where the MOS decap held 30.9 to 31.5 pF and a Q of 0.79 to 1.04. The resonance
stays between the tones and their second harmonics. A scratch calculation of the impedance
table's circuit with the extracted figures puts the highest impedance from 0.1 to 2 GHz at
12.0 ohm at ss_hot and 13.3 ohm at ff_cold (at 721 MHz, 12.7 / 12.3 ohm at 840 / 880 MHz),
against 11.0 and 11.2 ohm for the MOS decap. Twelve res_high_po in place of the metal resistor
would hold the Q at about 0.74 to 1.12 (their extracted 10.2 and 7.6 ohm with these
capacitances), at 32 devices.

The `decap` row holds the capacitance at 25 to 40 pF, which keeps the resonance at 560 to
710 MHz. A missing column or layer of capacitors (half) falls out of it.

The whole-core figures at tt hardly move. The `pa` columns are from `signoff sim
signoff/reeftx.toml pa --corner tt` on commit 9076bf8 (MOS decap) and on commit 607979e (MIM
decap). The `fsk` column of the MOS decap is the clean-clone CI run of commit 90fb4ac, and that of
the MIM decap is `signoff sim signoff/reeftx.toml fsk --corner tt` on commit 607979e.

| Figure at tt | MOS decap | MIM decap |
|---|---|---|
| `pa` output power, 420 / 440 MHz | -8.43 / -9.43 dBm | -8.43 / -9.43 dBm |
| `pa` drain efficiency, 420 / 440 MHz | 73.20 / 74.92 % | 73.20 / 74.93 % |
| `pa` drain peak, 420 / 440 MHz | 1.291 / 1.243 V | 1.286 / 1.247 V |
| `pa` supply ripple, 420 / 440 MHz | 20.7 / 19.6 mV | 20.9 / 19.5 mV |
| `fsk` supply ripple, worse tone | 21.3 mV | 21.3 mV |
| `fsk` total power | 0.837 mW | 0.837 mW |
| `fsk` global efficiency, mean of the tones | 15.3 % | 15.3 % |

The `fsk` run with the MIM decap had no bit errors, 41.9 pJ/bit and 21.3 and 20.0 mV of ripple
on the two tones. To time the decks we ran copies of the `pa` deck (420 MHz) and of the `fsk`
deck from those run folders with ngspice directly, the MOS and the MIM decap side by side, since
the machine was shared with other work. They differ only in the decap's extracted subcircuit.

| Deck | MOS decap | MIM decap |
|---|---|---|
| `pa`, 150 ns | 61.6 s (0.41 s/ns) | 48.6 s (0.32 s/ns) |
| `fsk`, 1050 ns | 466.8 s (0.44 s/ns) | 365.1 s (0.35 s/ns) |

The MIM decap saves about a fifth of each whole-core deck. Through `signoff sim`, at other times
and under other load, `pa` took 344.5 s of CPU for its two tones with the MOS decap and 227.5 s
with the MIM decap, and `fsk` 766.0 s with the MIM decap.

At the other corners (`signoff sim signoff/reeftx.toml pa --corner CORNER` on commit d1a310c,
whose decap is that of 607979e) the `pa` ripple is 15.3 and 14.3 mV at ss_hot and 26.3 and
24.7 mV at ff_cold, against 14.6 and 13.3 mV and 28.0 and 26.1 mV with the MOS decap (commit
4f39642, below). The lower capacitance and higher Q at ff_cold do not raise the ripple there.
The drain efficiency at ss_hot and 420 MHz is 70.36 %, 0.36 point over the stretch limit, where
the MOS decap gave 70.42 %. Output power and drain peak move by at most 0.03 dB and 0.011 V.

## Supply ripple and efficiency on the new fixture

The `fsk` bench prints the ripple of `vdd_core` less `vss_core` about its mean over the bits,
for the reference periods of each tone, and the global efficiency, antenna power over the power
of both supply sources, for each tone and as the mean of the two. At tt, with the drawn decap
extracted (`signoff sim signoff/reeftx.toml fsk --corner tt`, commit 4f39642):

| Figure | 420 MHz | 440 MHz | Worst or mean |
|---|---|---|---|
| Supply ripple at the core | 21.1 mV | 19.9 mV | 21.1 mV (limit 50 mV) |
| Global efficiency | 16.7 % | 14.3 % | 15.5 % |

The total power is 0.832 mW (41.6 pJ/bit) with no bit errors. The `pa` bench prints the same
ripple over its steady cycles: 21.4 and 19.8 mV at tt, 14.6 and 13.3 mV at ss_hot, 28.0 and
26.1 mV at ff_cold.

The `pa` rows at code 15 before the fixture (commit bb01943) and after it, with the drawn decap
extracted (commit 4f39642), each from `signoff sim signoff/reeftx.toml pa --corner CORNER --at
tone=0,1`:

| Corner, tone | Output power, before / after | Drain efficiency, before / after | Drain peak, before / after |
|---|---|---|---|
| tt, 420 MHz | -8.39 / -8.41 dBm | 73.25 / 73.25 % | 1.287 / 1.285 V |
| tt, 440 MHz | -9.39 / -9.42 dBm | 75.00 / 74.99 % | 1.244 / 1.241 V |
| ss_hot, 420 MHz | -9.28 / -9.30 dBm | 70.42 / 70.42 % | 1.151 / 1.151 V |
| ss_hot, 440 MHz | -10.22 / -10.24 dBm | 72.56 / 72.53 % | 1.118 / 1.117 V |
| ff_cold, 420 MHz | -7.64 / -7.66 dBm | 75.00 / 75.00 % | 1.424 / 1.420 V |
| ff_cold, 440 MHz | -8.67 / -8.70 dBm | 76.40 / 76.39 % | 1.374 / 1.372 V |

The fixture costs about 0.02 dB of output power and no efficiency, and the second harmonic moves
by under 0.06 dB. The stretch efficiency keeps its 0.4 point at ss_hot. The drain voltage at gate
turn-on rises by about 0.01 V (0.110 and 0.071 V at tt).

At tt the `edge` rows (with the 440 MHz carrier 150 ps early and late as well) and the `startup`
rows pass on the new fixture: shortest gate pulse 45.6 %, third-cycle period error 1.02 %, select
margin 0.93 ns (0.77 ns at 150 ps early), start-up 403 ns and 3.0 mV on the gates with the
carriers absent. The period error with the carrier 150 ps late is 2.28 %, as before the fixture
(see tone settling with carrier skew), and no row holds it. The `clear`, `codes`, `codestep` and
`enable` decks were only checked to read and start (a 3 ns transient each), and the rows at the
other corners were not rerun here. Gate and drain voltages are still measured against the board
ground, so they include the `vss_core` bounce, -13 to +25 mV in the scratch `pa` copy at tt with
an ideal 30 pF and 8 ohm in place of the decap.

### Deck timings on the new fixture

The machine was shared with other work, so only runs made at the same time compare. Copies of
the decks at tt run with ngspice directly (420 MHz for `pa`) took these wall times:

| Deck | Before the fixture | Fixture, decap schematic | Fixture, decap extracted |
|---|---|---|---|
| `pa`, 150 ns | 69 s (0.46 s/ns) | 81 s, and 64 s beside the extracted run | 84 s (0.56 s/ns) |
| `fsk`, 1050 ns | 297 s (0.28 s/ns) | 431 s (0.41 s/ns) | 539 s (0.51 s/ns) |

The `fsk` runs before the fixture and with the decap extracted ran side by side, as did the two
`pa` runs at 64 and 84 s. The fixture with the decap's schematic costs about 1.2 times on `pa`
and 1.45 times on `fsk`, and extracting the decap (96 fingers and 12 resistors) about 1.3 times
more, so `fsk` takes 1.8 times as long as before. Through `signoff sim`
(`python3 tools/deck_times.py` on its run folders) `edge` ran at 0.62 and `startup` at 0.27 s per
ns on the new fixture, each with other work on the machine.

### Failures met

- Without decoupling the core supply moved by 101 mV at tt (the scratch `pa` copy above), twice
  the 50 mV target. The damped decap brings it to 21 mV.
- The first drawing of the decap failed DRC on three counts. The 20 um rows were tapped only by
  the ring, so their middles lay over 15 um from a tap (LU.2); a tap strip now runs above every
  row. The gate bar above the top row ran straight into the resistors' lower contacts and made
  metal 1 over 3 um wide 0.16 um from the source and drain stripes (m1.3ab, met1.3a, met1.3b); the
  bars are now kept under 3 um, and 1 um straps join the top bar to each resistor. The resistors
  at L = 0.5 um, the generator's shortest, leave a sliver that Magic reads as a resistor narrower
  than 0.35 um (P+ poly.1a); they are 0.6 um long, which raises the series resistance from 8.4 to
  8.9 ohm and the Q from about 0.96 to 0.90.
- Damping by the decap's own channel resistance, a long gate, would not show in simulation, since
  the kit's model has none at AC. The damping is a resistor, and the gate is kept short.
- The model bench's steady deck calls the `pa` figures, which now read the core supply, so it
  would have failed without that column. It writes the column too.

## Lean predriver, on its schematic

The lean predriver retimes the code once per bit in a head at the row's centre, and each of the
15 units is a NAND of the carrier trunk and its bit followed by an output inverter. It carries the
pulse bound of the stop guard. Its first two versions, on the schematic and drawn, stayed out of
the core, which kept the drawn predriver of commit bb01943; the third, with the retimed head
below, is in the core. The first version is kept in the history (commit 5fe936c, with its notes up to commit
d1e42f1, merged without its changes). Every figure below is from its schematic with the estimated
wire loads of a 17-slice row at a 3 um pitch (trunk 25 fF, code wires 4 to 25 fF, 1 fF a gate),
run with `signoff sim signoff/reeftx.toml BENCH --corner C --schematic` at commit 5fe936c unless
said otherwise.

### Head

- `car_b` is NAND(car, en), the carrier that the bound times. It is gated by `en` only, so a
  bound that fires cannot restart its own timer while the carrier is stopped high, and nothing in
  the predriver toggles while `en` is low.
- The trunk `car_buf` is NOR(car_b, fired), which is the carrier AND NOT damp. The NOR's series
  pfets are 8.4 um and its carrier nfet 3.0 um, for a sharp trunk edge into 25 fF of wire and 15
  unit inputs.
- Four masters (open while the trunk is high) and four slaves (open while it is low) are written by
  nfet pull-downs into cross-coupled keepers, as the old masters were. Their clocks `clk_m` and
  `clk_s` come from the trunk through cross-coupled NOR2 gates, so neither opens before the other
  has closed, and they stop while `en` is low. `en_b` clears all eight latches at once.
- Each slave drives its bit wire through a buffer sized for its 1, 2, 4 or 8 unit inputs.

### Pulse bound

A pfet switched by `car_b` charges node `tn` through `Rt` (res_high_po, 0.35 x 108 um, about
108 kohm) while the carrier is high, and an nfet resets it while the carrier is low. An inverter
with a low threshold (`bound_b`) and a second inverter (`fired`) end the trunk's pulse, and
damp = NAND(en, bound_b) turns on the soft cap's damping switch.

| Corner | Bound (ns) | Gate high at 57 % duty, 420 MHz (ns) | damp at 57 % duty (V) |
|---|---|---|---|
| ff_cold | 1.83 | 1.37 | 0.006 |
| tt | 2.28 | 1.37 | 0.000 |
| ss_cold | 2.53 | 1.33 | 0.000 |
| ss_hot | 2.81 | 1.36 | 0.000 |

The bound is the gate's high time when the carrier stays high (`driver_block`, `bound_ns`). The
carrier of the 57 % case is 1.33 ns high at the `car` pin, 20 ps short of the nominal 1.357 ns,
because of the bench's input inverter.

Failures met on the way:

- A MIM timer (3.2 um square, 100 kohm) gave a bound of 1.58 ns at ff_cold and 3.62 ns at
  ss_hot, and at ff_cold `damp` rose to 0.86 V at 57 % duty, half-way to firing. The MIM moves by
  18 % with its corner (18.9, 22.4 and 26.5 fF at ff_cold, tt and ss_hot, against 87, 100 and
  114 kohm for the resistor), so RC spread by 1.85 times. A pfet's gate capacitance (3 x 1 um,
  gate on `tn`, inverted over `tn`'s swing) spreads far less, and a scratch deck of the timer alone
  put the time to half supply at 1.62 to 2.08 ns from ff_cold to ss_hot against 1.51 to 2.78 ns
  with the MIM.
- With `damp` driving the trunk's NOR, the bound stretched by 0.3 ns at ff_cold and 0.7 ns at
  ss_hot beyond the timer, because a 0.84 um NAND had to charge the NOR's 4.2 um header. The
  NOR now takes `fired` from its own inverter, and `damp` serves only the soft cap.

### Units and skew

| Device | W (um) | Why |
|---|---|---|
| Mpa, carrier pfet | 0.64 | spread of the gate fall |
| Mna, carrier nfet | 1.26 | spread of the gate rise, the largest term |
| Mpb, Mnb, bit | 0.42, 0.64 | static |
| Mop, output pfet | 0.84 | gate rise at slow cold corners |
| Mon, output nfet | 0.64 | spread of the gate fall |

The skew rows set these sizes. With minimum NAND devices and a 0.42 um output nfet the gate falls
spread by up to 27.5 ps over 30 mismatch samples (`driver_block --samples 30`, tt). A 0.84 um
carrier pfet and a 0.64 um output nfet brought the falls to 11 ps, and the rises then set the
figure at 28.5 ps. A wider carrier nfet and trunk driver gave 17.3 ps without the wire loads, and
23.8 ps once the 25 fF trunk was added, 2 of 30 samples over 20 ps. The drawn sizes (trunk NOR
8.4 um series pfets, carrier nfet 1.26 um, carrier pfet 0.64 um) gave 15.9 ps on the same samples.
Scratch runs of single samples must load signoff's start-up file (`set ngbehavior=hsa`): without
it the same sample gave 12.9 ps instead of 27.5 ps.

The gate duty came out at 51.9 % at tt, and the `pa` run at tt lost 0.11 point of efficiency at
440 MHz against the design of commit bb01943 (72.42 against 72.54 %, both schematics). The
trunk's nfet went from 2.1 to 3.0 um, which brings the duty to 50.4 % for 9 fJ a cycle, and
the `pa` run at tt then gives 71.04 % (420 MHz) and 72.45 % (440 MHz) against 71.08 and 72.54 %
for commit bb01943. A 1.0 um output pfet with a 0.74 um output nfet (scratch netlist copy, same
bench) recovered only 0.02 point, so the 0.04 and 0.09 point that remain are not the output
stage's edges, and they are left open.

The `edge` rows at ss_cold, where the gate rise is slowest, hold a 46.5 % gate pulse (44.9 % with
the 440 MHz carrier 150 ps early).

### Energy

| Case, tt | Energy a cycle (fJ) |
|---|---|
| code 15 | 851 |
| code 1 | 401 |
| en low | 0.3 |

At 430 MHz code 15 is about 366 uW, over the 300 uW budget (about 700 fJ). With the wire loads
set to zero (scratch netlist copy) the same bench gives 719 fJ, against 661 fJ for the schematic of
commit bb01943 in its own `driver_block`, which extracted at 1104 fJ. On schematics alone the lean
predriver therefore saves nothing. Its saving can only come from the drawn row, which loses the
clock trunk, the 15 unit latches and their wiring and a third of its length, and extraction will
tell how much. The whole core on schematics (`fsk` at tt) takes 0.724 mW with the new predriver
and its wire estimates, against 0.639 mW for commit bb01943 with none. The
code-15 increment, about 32 fJ a unit, is the switch gate and the unit's own NAND and inverter.
The fixed part, about 370 fJ at code 0, is mostly the trunk (about 80 fF with its 15 inputs and
driver), the NOR's input `car_b`, the latch clocks (about 60 fJ) and the timer (about 25 fJ).
The skew rows hold the unit and trunk sizes, so the remaining options are structural: gating
`car` itself by the bound in a NAND3 so that the trunk driver is a plain inverter (about 45 fJ by
estimate), or latch clocks that switch only when the code changes.

### Deck timing

The new `driver_block` simulates 35.5 ns and then 16 ns for the bound, 51.5 ns in all, in 13.8 s
at tt on the schematic (0.27 s per simulated ns, ngspice alone with signoff's start-up file).

### Drawn

The lean predriver was then drawn at the switch array's 3.0 um pitch (commit 13760d6, kept in the
history like the schematic, with its layout notes). Its own configuration ends in SIGNOFF PASS on
that commit (`signoff run signoff/predriver.toml -j 2`: DRC, LVS, `gate_skew` at tt, ss_hot and
ff_cold, the planted neighbour-trunk fault caught by LVS), in 2778 um2, with the clock NORs and
the `cbn` inverter widened after the slave of bit 3 missed its write at ss_hot. Drawn, it takes
more than the drawn predriver of the core:

| Figure, `driver_block` | tt | ss_hot | ff_cold |
|---|---|---|---|
| energy at code 15 (fJ) | 1198.2 | 967.8 | 1466.7 |
| energy at code 1 (fJ) | 685.1 | 552.3 | 836.1 |
| energy with `en` low (fJ) | 0.37 | 0.56 | 0.27 |
| bound (ns) | 2.85 | 3.58 | 2.26 |

The core's drawn predriver takes 1104 fJ at code 15 and tt. The head's wires cost the difference:
the trunk carries 34.8 fF, `clk_m` and `clk_s` about 17 fF each and `car_b` 11.6 fF, all switching
every cycle. Over 30 mismatch samples at tt the gate skew is 8.39 to 17.02 ps.

The whole core was run with the drawn lean predriver in place of the core's (a scratch tree, the
present core with the predriver, switch array, benches and fault patch of commit 13760d6, on the
bond-wire fixture), with `signoff sim signoff/reeftx.toml BENCH --corner C --samples 0 --at ...`:

| Run | Figure |
|---|---|
| `stop`, stopped high, tt / ss_hot / ss_cold / ff_cold | drain peak 1.300 / 1.426 / 1.371 / 1.505 V (limit 1.8 V), against 5.19 to 5.88 V on the core's predriver |
| `codestep` at ss_cold, code 0.3 ns after the reference edge, carriers 0.2 ns after it | shortest gate pulse 6.5 %, 4 stray cycles |
| `codestep` at ss_cold, code at 1.5 ns, carriers on the edge | 13.0 %, 4 stray cycles |
| `codestep` at ff_cold, both cases | 44.1 and 44.1 %, no stray cycle |

The pulse bound does its job, but the head's latch clocks still take the code too late at
ss_cold, and the drawn cell costs more energy than the one it would replace. The core therefore
keeps its drawn predriver. The next version needs the head's latch timing at ss_cold (the code
window of the code-step rows) and a compact head whose clocks switch only at a code step.

### Retimed head

The head was redrawn so that its latch clocks switch only at a code step and the nets that
switch every cycle stay next to the trunk feed. The core now takes this predriver, with `damp`
on the soft cap's damping switch.

- Each master is written while the trunk is high, through a clocked nfet that stands beside the
  trunk driver, so only its write node runs to the latch.
- `change` of each bit is code XOR slave, an AOI22 whose inputs are all gates, so the code pins
  stay light. `same` is NOR4 of the four, held high while `en` is low.
- A step latch, open while `car` is high, samples `change_any` (the inverse of `same`). A step
  that the head sees before `car` falls opens the slaves in that low half, and a later one in
  the next, so the slaves are never opened part of the way through a low half.
- The slave clock `clk_s` is NOT `car` AND the step latch, from a small NOR and two inverters
  into 33 fF of wire. It follows `car`, about two gates ahead of the trunk, which leaves the
  slaves most of the low half, and it does not switch at a steady code.
- `car_b` is NAND3(`car`, `en`, `bound_b`) and the trunk a plain inverter (2 x 2.1 um pfets,
  2 x 1.5 um nfets). The timer takes its own NAND of `car` and `en`.

The latches have 0.84 um keeper pfets, 1.26 um write stacks and 0.84 um clears. The cell is
4090.6 um2 (commit 13760d6: 2778 um2), because the head's upper strip is about 89 um long.
As extracted, the trunk carries 29.7 fF of wire, `car_b` 7.7 fF, `car` 6.5 fF and `timer_b`
2.9 fF.

| Figure, `driver_block` | tt | ss_hot | ff_cold |
|---|---|---|---|
| energy at code 15 (fJ) | 908.3 | 733.2 | 1115.4 |
| energy at code 1 (fJ) | 394.7 | 316.8 | 484.3 |
| energy with `en` low (fJ) | 1.19 | 1.71 | 1.19 |
| bound (ns) | 2.82 | 3.52 | 2.22 |
| gate duty (%) | 50.9 | 50.0 | 50.5 |

These come from `signoff run signoff/predriver.toml -j 2`, which ends in SIGNOFF PASS (DRC, LVS,
`gate_skew` 0.94 to 1.89 ps, the neighbour-trunk fault caught). The deck now runs 40 ns and then
16 ns for the bound, in 12.9 s at tt on the extracted cell (0.23 s per simulated ns, ngspice
beside two other runs). At 430 MHz code 15 is about
391 uW, still over the 300 uW budget (about 700 fJ): the 15 units add 36.7 fJ each, and the
trunk with its 15 carrier inputs is most of the 358 fJ left at code 0.

Whole core, extracted, `signoff sim signoff/reeftx.toml BENCH --corner C --samples 0`:

| Run | Result |
|---|---|
| `codestep`, all five arrival cases, ss_cold | 44.49 to 44.51 %, no stray cycle |
| same, ss_hot | 43.47 %, no stray cycle |
| same, tt | 44.33 to 44.36 %, no stray cycle |
| same, ff_cold | 45.03 %, no stray cycle |
| `stop`, stopped high, tt / ss_hot / ss_cold / ff_cold | drain peak 1.307 / 1.462 / 1.379 / 1.513 V |
| `stop`, stopped low, tt / ss_hot / ss_cold / ff_cold | 2.477 / 2.192 / 2.244 / 2.760 V (limit 1.8 V, listed) |
| `stop`, gate pulse after the restart | 25.0 to 44.9 %, under 40 % in 4 of 8 runs (listed) |
| `clear`, both tones, ss_cold and ff_cold | drain peak 1.026 to 1.214 V, gates 4.6 to 4.9 mV after |
| `enable`, ss_cold and ff_cold | gates 32 and 70 mV while disabled, 7.6 and 8.5 mV at enable |
| `edge`, ss_cold and ff_cold, skew 0 and 150 ps either way | gate pulse 44.38 to 45.03 %, select margin 0.61 to 0.98 ns |
| `fsk`, tt | 0.772 mW (0.837 mW on the previous predriver), no bit error, 18.5 mV ripple |
| `pa`, ss_hot, both tones | -10.17 dBm, 70.36 % drain efficiency, -37.3 dBc HD2, drain peak 1.169 V |
| `driver_block --samples 30`, tt | gate skew 8.54 to 15.68 ps |
| `codes`, tt | span 6.36 dB, smallest step 0.036 dB, code-step pulse 44.18 %, no gate map error, skew 2.35 ps |
| `standby`, tt | 1.86 uW |

Failures met on the way:

- Ct (3 um wide) overhung the 2.52 um p row of the lower strip onto the vdd tap, and LVS found
  a `cap_var_lvt`. The p row is 3.0 um.
- Rt folded eleven times extracted at 110.83 um with 10.255 um folds: Magic takes about 0.2 um
  off each bend, not 0.48 um as in the seven-fold snake. The folds are 10.0 um.
- With 0.42 um keepers and 0.84 um writes, the slave of bit 3 (13 to 14 fF a node as drawn)
  never flipped at ss_hot, so bit 3 half-switched each cycle and the gates rose 0.35 ns late,
  which cut the 57 % pulse to 1.11 ns. The keepers went to 0.84 um and the writes to 1.26 um.
- The en-low energy read 20 fJ at ss_hot because the clear was still settling: `en_b` came from
  a 0.42 um inverter into 34 fF, and 0.42 um clears fought 0.84 um keepers. The inverter is now
  1.26/0.64 um and the clears 0.84 um.
- In the core at ss_cold, with the slave clock NOR(trunk, `same`), code steps gave 8.1 to 9.5 %
  and 2 to 6 stray cycles. The slave clock rose in 500 ps into 28 fF, the slave writes took 300
  to 500 ps more, and the bit wires settled as the trunk rose. Falling bits also reached the
  masters late, because their `code_b` charged `change` (20 fF) through the transmission gates
  of the first XOR.
- With the slave clock NOR(`car`, `same`) and stronger masters, 0.3 and 0.9 ns passed (44 %),
  but 1.5 ns gave 15 % and 1 to 2 stray cycles at ss_cold: `same` fell after `car`, so the
  slaves opened late in a low half and either flipped as the trunk rose or half-wrote and fell
  back. The step latch, the AOI22 and the buffered slave clock mended it.
- The code-1 energy read 516 fJ at ss_hot, because the slave clock of the step at `en` rise
  still ran in the window. The NOR4 pfets went to 1.26 um, and the deck measures code 1 from
  cycle 15.
- `enable` with the slaves forced to 1 as well as the masters read 0.137 V at ff_cold, for one
  time step after t = 0: held at 1 against their clears in the operating point, all eight
  latches drop at once and the ground bond wire lifts `vss_core` by about 0.13 V. The deck forces
  the masters only, as the row describes (0.070 V).

### Switch array at 3.0 um

The switch array was redrawn at 3.0 um, the pitch of the lean predriver row (commit f1a8437),
and came into the core with the retimed head. It passes its own sign-off (SIGNOFF PASS, 464.6 um2
against about 692 um2 at 4.6 um), and its extracted drain capacitance falls to 52.7 fF at tt from
the 58.6 fF of the 4.6 um row. C1 was left as it was. In the clean-clone `.ci/run` of commit
e8c68c6 the drain at the switch's turn-on (`pa`, `drain_turn_on_v`) is 90 and 60 mV at tt (420
and 440 MHz), 120 and 130 mV at ss_hot and 59 and 23 mV at ff_cold, against 100 mV at tt and 420
MHz on the 4.6 um row, so the switch still turns on near zero drain voltage.

### NOR units

The NAND and output inverter of each unit gave way to a single NOR2 of an inverted trunk
`trunk_b` and an inverted bit wire (commits 350d7a4, f6f3a9f and d1e6116). The head now inverts `car_b`
into `car_gated`, which clocks the four masters and drives the trunk driver, and each bit buffer
takes its slave rather than the slave's inverse. The carrier still passes four gates from `car`
to a switch gate, but the 15 `nb` nodes and 30 devices are gone. The unit is a 1.68 um bit pfet at
vdd in series with a 0.64 um carrier pfet, and a 0.84 um carrier nfet beside a 0.42 um bit nfet
that holds the gate low at bit 0. The row loses the inverter's two device rows, so the cell is
3851.2 um2 against 4090.6 um2.

A supply split of `driver_block` at tt on the extracted cell of 350d7a4 (a scratch copy of signoff's run
folder, each pfet's source fed through its own 0 V source and the energy summed by the node it
charges) gives 236 fJ for the trunk, 88 fJ for `car_gated`, 43 fJ for `car_b`, 65 fJ for the
timer (`t_top` and `timer_b`) and 17.8 fJ for each unit's gate, against 278 fJ for `car_buf`, 73 fJ
for `car_b` and 33 fJ a unit (the `nb` node and the gate) before. The trunk still carries 25.5 fF
of wire. About 0.7 fF of it a unit couples to the unit's own bit wire inside the slice (5.96,
2.55, 0.93 fF to bits 3, 2, 1), and a free track between the trunk and the bit wires changed it
by 0.3 fF only.

| Figure, `driver_block` | tt | ss_hot | ff_cold |
|---|---|---|---|
| energy at code 15 (fJ) | 698.8 | 563.5 | 854.7 |
| energy at code 1 (fJ) | 409.6 | 327.7 | 503.8 |
| energy with `en` low (fJ) | 1.88 | 2.33 | 2.06 |
| bound (ns) | 2.80 | 3.51 | 2.20 |
| gate duty (%) | 50.0 | 50.1 | 49.6 |

These come from `signoff run signoff/predriver.toml` at f6f3a9f (SIGNOFF PASS, `gate_skew` 0.44 to
0.75 ps, the neighbour-trunk fault caught), with the 1.0 um carrier pfet and 2 x 2.9 um trunk pfets
of the skew runs below. At 430 MHz code 15 took about 300 uW, the budget. The last row of the
skew runs is the cell as it stands: 657.5, 529.8 and 803.7 fJ at tt, ss_hot and ff_cold, about
283 uW at tt.

The first cut failed `gate_skew_block`: `signoff sim signoff/reeftx.toml driver_block --corner tt`
gave 23.25 ps (4 of 30 samples over 20 ps). Every sample's spread was in the gate fall (4.8 ps in
the rise). The fall starts when `trunk_b` rises, through the trunk driver's pfets, and the
carrier nfet must then overcome a pfet stack that is still partly on. The skew runs are at tt with
30 samples, the last row (commit d1e6116) with the `driver_skew` deck, the others with
`driver_block`, each on a scratch copy of the cell with those sizes:

| Trunk pfets | Carrier pfet | Carrier nfet | Master clocks | `car_gated` nfet | Worst skew | `driver_block` energy at code 15, tt | duty, tt / ss_hot |
|---|---|---|---|---|---|---|---|
| 2 x 2.1 um | 1.0 um | 0.64 um | 1.26 um | 1.26 um | 23.25 ps | 676.5 fJ | 50.1 / 50.0 % |
| 2 x 2.9 um | 1.0 um | 0.64 um | 0.64 um | 1.26 um | 19.40 ps | | |
| 2 x 2.9 um | 1.0 um | 0.84 um | 0.64 um | 1.26 um | 13.56 ps | 703.6 fJ | 48.3 / 47.4 % |
| 2 x 2.9 um | 1.0 um | 0.84 um | 0.64 um | 0.64 um | 14.43 ps | 695.8 fJ | 51.7 / 52.6 % |
| 2 x 2.9 um | 1.0 um | 0.84 um | 0.64 um | 0.84 um | 13.94 ps | 698.8 fJ | 50.0 / 50.1 % |
| 2 x 2.9 um | 0.84 um | 0.84 um | 0.64 um | 0.84 um | 13.30 ps | 683.2 fJ | 49.8 / 49.7 % |
| 2 x 2.1 um | 0.84 um | 0.84 um | 0.64 um | 0.84 um | 15.94 ps | 672.4 fJ | 51.1 / 51.5 % |
| 2 x 2.5 um | 0.64 um | 0.84 um | 0.64 um | 0.84 um | 12.76 ps | 657.5 fJ | 49.8 / 49.6 % |

The smaller nfet in the `car_gated` inverter delays the gate fall and sets the duty. At 0.64 um
`edge` at ss_hot gave 41.39 % (`signoff sim signoff/reeftx.toml edge --corner ss_hot`), against
43.19 % on commit cb5406c, and 37.85 % in the worst of ten mismatch samples at that corner, which
the row runs at tt only. The shortest segment near a data edge is the gate's low gap, not a pulse,
so a longer duty costs margin there. At 0.84 um the same run gave 43.78 %, and 44.56 % with the
0.64 um carrier pfet of d1e6116, whose `pa` run at ss_hot gave 70.34 % drain efficiency.

Whole core, extracted, at f6f3a9f unless said:

| Run | Result |
|---|---|
| `edge`, ss_hot, skew 0 and 150 ps either way | gate pulse 43.78 to 43.86 %, select margin 0.65 to 0.81 ns |
| `pa`, ss_hot, both tones | -10.19 dBm, 70.39 % drain efficiency, -37.34 dBc HD2 |
| `codestep`, all five arrival cases, ss_hot (at 350d7a4) | 43.49 %, no stray cycle |
| `codes`, tt | span 6.39 dB, smallest step 0.038 dB, code-step pulse 45.31 %, no gate map error, skew 0.99 ps |
| `stop`, stopped high, all corners | drain peak 1.306 to 1.513 V (ff_cold) |
| `stop`, stopped low, all corners | 2.185 to 2.756 V (ff_cold, listed) |
| `stop`, gate pulse after the restart | 24.75 % at ss_cold, under 40 % in 5 of 8 runs (listed; 25.0 % and 4 of 8 before) |
| `clear`, ss_cold and ff_cold | drain peak 1.028 to 1.215 V, gates 4.4 to 4.8 mV after |
| `enable`, all corners | gates 26 to 71 mV while disabled, 8.4 to 9.6 mV at enable |
| `fsk`, tt (at 350d7a4) | 0.681 mW, 11.6 mV ripple, global efficiency 19.1 % |
| `fsk`, tt, d1e6116 with the carrier buffer and tone select of 260a637 | 0.637 mW, 9.6 mV ripple, global efficiency 20.3 % |

## Longer time steps

CI must fit 120 CPU-minutes, so the decks' maximum time step was lengthened where a comparison
showed the figures unchanged within a stated tolerance, and the `edge` deck's data edges moved
50 ns earlier (sampled at 50 and 100 ns, 125 ns in all). Each pair below is the same bench at tt
on commit bb01943 (before the bond wires), one run on its own core, `signoff sim
signoff/reeftx.toml BENCH --corner tt --samples 0 -j 1`, the old deck against the new one, run side
by side. The `model` bench's steady deck takes the `pa` step, since it is the same circuit.

| Bench (tt unless named) | Deck change | Seconds a run, before / after | Largest change of a figure |
|---|---|---|---|
| pa, 420 MHz | max step 10 to 25 ps | 71 / 43 | output power 0.008 dB, efficiency 0.005 point, HD2 0.016 dB, drain peak and drain at turn-on 11 mV |
| edge | max step 10 to 25 ps, edges 50 ns earlier, 175 to 125 ns | 77 / about 30 | gate pulse 0.01 point (0.09 at ss_hot), period error 0.03 point (0.03 at ss_hot), select margin 1 ps (11 ps at ss_hot) |
| codestep, 0.6 ns | max step 10 to 25 ps | 99 / 62 | gate pulse 0.06 point, no stray cycle in either |
| clear, 420 MHz | max step 10 to 25 ps | 59 / 37 | drain peak at the clear 1 mV, clear pulse 0.04 point |
| enable | max step 20 to 50 ps | | gate levels within 0.05 mV |
| driver_block | max step 5 to 10 ps | 17.6 / 10.5 | gate skew 0 ps, energy under 0.1 fJ, duty 0.01 point |
| fsk | max step 20 to 50 ps | 285 / 177 | total power 0.3 % (0.834 to 0.837 mW), no bit error in either |
| codes | max step 20 to 50 ps | 448 / 271 | span 0.023 dB, smallest step 0.0005 dB, code-15 power 0.035 dB, code-step pulse 0.08 point |

We take these as the tolerance of the faster decks: 0.04 dB on output power and span, 0.02 point
on efficiency, 0.1 point on gate pulses and period error, 15 mV on drain levels, 15 ps on the
select margin and 0.5 % on total power. The new `standby` and `stop` decks were written with 50
and 25 ps steps, and the `startup` deck's enable case holds `en` low for 60 ns rather than 200 ns.

The edge and codestep measurements print how many edges and steps they found. The edge
measurement now also fails unless the record holds a data edge to each tone, since a deck that
lost one edge would otherwise pass on the other alone.

## Truncation tolerance

On the bond-wire fixture most of a whole-core run's time steps are set by the local truncation
error, not by the maximum step. A scratch copy of the `pa` run at tt took 54 s with the decap
merged into one device and 35 s with the bond wires shorted as well, so the wires' currents cost
about half again. The fixture therefore sets `.option trtol=20` (ngspice's default is 7), which
every whole-core deck and sweep takes. The block decks keep the default.

Each pair below is a copy of signoff's run folder (its deck, cells and start-up file) at commit
da2f679 (the MOS decap), run with ngspice alone at the default and at a larger tolerance.
Where the seconds of both are given, the two ran side by side; the machine was shared with other
work, so only the ratio counts. `edge`, `startup`, `stop` and `clear` were compared at 30 only,
a larger tolerance than the decks use.

| Bench, run | trtol | Seconds, 7 / other | Largest change of a figure |
|---|---|---|---|
| pa, tt, 420 MHz | 20 | 144 / 109 | output power 0.004 dB, efficiency 0.017 point, HD2 0.040 dB, drain peak 2.3 mV, supply ripple 0.4 mV |
| pa, tt, 420 MHz | 30 | 121 / 75 | efficiency 0.025 point, HD2 0.06 dB, drain peak 6.4 mV |
| codestep, ss_cold, code at 0.3 ns, carriers 0.2 ns late | 20 | 208 / 154 | gate pulse 0.056 point, no stray cycle |
| codestep, same run | 30 | 208 / 128 | gate pulse 0.046 point, no stray cycle |
| edge, ss_hot, 440 MHz carrier 150 ps late | 30 | 122 / 73 | gate pulse 0.013 point, period error 0.010 point, select margin 5.6 ps |
| startup, ss_hot | 30 | 759 / 482 | settling 0.003 ns, gate levels 0.5 mV |
| stop, ss_cold, stopped low | 30 | 122 / 75 | drain peak 3.3 mV, restart pulse 0.01 point |
| clear, ff_cold, 420 MHz | 30 | 87 / 62 | drain peak at the clear 0.2 mV, before it 5.5 mV, clear pulse 0.017 point |
| fsk, tt | 20 | 842 / 520 | total power 0.11 %, supply ripple 0.28 mV, global efficiency 0.04 point, no bit error |
| codes, tt | 20 | 1464 / 936 | span 0.010 dB, smallest step 0.003 dB, code-15 power 0.008 dB, code-step pulse 0.11 point |

Every change is inside the tolerance of Longer time steps except the code sweep's code-step
pulse, which moved 0.11 point against 0.1. The same figure moved 0.27 point at a tolerance of 15
(and 0.08 point when the deck's maximum step went from 20 to 50 ps), so it moves by a few tenths
of a point with any change of the time grid, against a margin of 5.6 points. We keep 20 for every
whole-core deck, since 30 took `pa`'s efficiency past its 0.02 point. The new figures of the
fixture have no tolerance of their own yet, and moved by 0.28 mV (ripple, limit 50 mV) and
0.04 point (global efficiency, a stretch row).

The `startup` deck's records were cut to what settling needs. At ss_hot and ss_cold the buffers
settled 3.0 and 10.2 ns after the ramp with the carriers running, 16.2 and 16.9 ns after late
carriers, and 40.5 and 45.0 ns after `en` rose, and each record must end with 20 good periods.
The three cases now run 300, 400 and 200 ns rather than 500, 600 and 360 ns. With the tolerance
of 20 as well, `signoff sim signoff/reeftx.toml startup --corner ss_hot,ss_cold -j 2` gave
164.8 and 167.2 ns of start-up (166.5 ns before at ss_hot, a one-period shift of the boundary),
the same settling after `en` (40.5 and 45.0 ns), and took 262 and 274 s a run against 759 s.

The layout fault (a predriver unit tapped from its neighbour's code wire) is now planted only in
the predriver's configuration, where LVS catches it. In the core's configuration it reran the
whole code sweep for `gate_map`, about 16 CPU-minutes of the CI run of 90fb4ac, where it failed
16 settled spans.

### On the retimed design

With the MIM decap and the retimed predriver the tolerance no longer buys time. Each pair below
is the same run of commit cb5406c, once as committed (20) and once with the fixture's tolerance
at 30 in a scratch copy, side by side on two cores (`signoff sim signoff/reeftx.toml BENCH
--corner CORNER --at ... -j 1`, the worst corner of each deck's rows). Seconds are those of the
ngspice run.

| Bench, run | Seconds, 20 / 30 | Largest change of a figure |
|---|---|---|
| codestep, ss_hot, code at 0.3 ns, carriers 0.2 ns late | 121 / 123 | gate pulse 0.005 point, no stray cycle |
| edge, ss_hot, 440 MHz carrier 150 ps late | 64 / 74 | gate pulse under 0.001 point, period error 0.0003 point, select margin 0.01 ps |
| clear, ff_cold, 420 MHz | 44 / 44 | drain peak at the clear 0.4 mV, before it 1.2 mV, clear pulse under 0.001 point |
| stop, ff_cold, stopped high | 65 / 65 | drain peak 0.6 mV, before it 5.2 mV, restart pulse 0.14 point |
| startup, ss_hot | 201 / 196 | settling 0.006 ns, gate levels 0.15 mV |
| pa, ss_hot, 420 MHz | 57 / 63 | output power under 0.0001 dB, efficiency 0.001 point, HD2 0.006 dB, drain peak 0.8 mV, ripple 0.18 mV |
| fsk, tt | 394 / 377 | total power 0.05 % (0.7717 to 0.7714 mW), ripple 0.50 mV, global efficiency 0.002 point, no bit error |

The steps of the 25 ps decks are now set by their maximum step and by the short steps that follow
each corner of the two carrier sources, four a period each: 61 to 64 % of the accepted steps of
the `codestep`, `edge`, `pa` and `stop` runs above sit at the 25 ps maximum, at either tolerance.
Only `fsk`, with a 50 ps maximum step, still has two thirds of its steps below it, and it is the
one deck that now takes 30 (its own `.option` line after the fixture's). The timing decks keep 20,
since 30 saved nothing on them and moved the stop's restart pulse by 0.14 point.

## CI time on the bond-wire fixture

`.ci/run` now prints its own CPU time, the user and system time of every process that it waited
for. A run of it in the working tree at commit e88b10f (every configuration, before the model
bench took the decap) took 2840 s and 257.5 CPU-minutes on this 8-core machine, against about 172
CPU-minutes for the CI runs before the bond wires. Each deck's wall time a run, eight runs at once
(`python3 tools/deck_times.py build/signoff/reeftx/spec`):

| Bench | Runs | Simulated ns a run | Seconds a run | Seconds per ns |
|---|---|---|---|---|
| clear | 8 | 114 | 84 | 0.74 |
| codes | 1 | 1553 | 991 | 0.64 |
| codestep | 20 | 215 | 143 | 0.66 |
| driver_block | 30 | 30 | 13 | 0.42 |
| edge | 22 | 125 | 89 | 0.71 |
| enable | 4 | 120 | 74 | 0.62 |
| fsk | 4 | 1050 | 669 | 0.64 |
| pa | 8 | 150 | 80 | 0.54 |
| select_block | 30 | 108 | 15 | 0.14 |
| standby | 1 | 200 | 140 | 0.70 |
| startup | 4 | 1760 | 720 | 0.41 |
| stop | 8 | 150 | 97 | 0.65 |

The faults took 889 s more. The clean-clone `.ci/run` of commit 90fb4ac, with the model bench
taking the decap and the shorter `startup` case, took 2737 s and 253.2 CPU-minutes, with the same
figures as a working-tree run of commit 6912ac7 (2578 s, 223.1 CPU-minutes while one sweep run
shared the machine). Three things set the total. The bond-wire fixture with the extracted
decap (96 fingers and 12 resistors) costs about 1.8 times on the whole-core decks (Bond wires,
pads and the supply decap). The new rows add the `stop` and `standby` runs, eight code-step runs
at the carrier offsets and a third `startup` case. And eight runs at once take about twice the
CPU time a simulated ns of a run alone on this machine: `pa` ran at 0.29 s per ns beside one
other run and at 0.54 s per ns in CI. The longer time steps (Longer time steps) and the shorter
`startup` case (carriers 250 ns late rather than 500 ns) win back about a third of the deck time,
but not the 120 CPU-minutes that CI must stay under. Longer steps for `fsk` (100 ps), `codestep`
and `edge` (50 ps) were tried at tt or the worst corner: `fsk` ran no faster (551 against 558 s),
and `codestep` and `edge` moved their figures by 0.14 and 0.18 point, over the tolerance, so they
keep 50 and 25 ps. The next savings are a decap drawn with fewer, larger devices, whose extracted
netlist is what the whole-core decks pay for, and fewer whole-core runs for the code-step rows.
The decap has since been drawn with 21 devices, which saves about a fifth of each whole-core deck
(Bond wires, pads and the supply decap).

The clean-clone `.ci/run` of commit e8c68c6 took 1552 s and 186.9 CPU-minutes. Against the run of
90fb4ac it has the MIM decap, the truncation tolerance of 20 (Truncation tolerance), the shorter
`startup` records, the retimed lean predriver (256 devices extracted against 306), the layout
fault in the predriver's configuration alone (the faults took 124 s rather than 889 s), and the
new `pulse_bound_cut` fault on four short `stop` runs. Each deck's wall time a run, eight runs at
once (`python3 tools/deck_times.py build/signoff/reeftx/spec`), with the sum over its runs:

| Bench | Runs | Simulated ns a run | Seconds a run | Seconds per ns | Minutes, all runs |
|---|---|---|---|---|---|
| clear | 8 | 114 | 41 | 0.36 | 5.6 |
| codes | 1 | 1553 | 728 | 0.47 | 12.1 |
| codestep | 20 | 215 | 97 | 0.45 | 32.2 |
| driver_block | 30 | 56 | 20 | 0.35 | 10.5 |
| edge | 22 | 125 | 88 | 0.71 | 31.2 |
| enable | 4 | 120 | 28 | 0.23 | 1.9 |
| fsk | 4 | 1050 | 475 | 0.45 | 32.4 |
| pa | 8 | 150 | 60 | 0.40 | 7.9 |
| select_block | 30 | 108 | 12 | 0.11 | 6.1 |
| standby | 1 | 200 | 70 | 0.35 | 1.2 |
| startup | 4 | 900 | 283 | 0.31 | 18.1 |
| stop | 8 | 150 | 72 | 0.48 | 9.4 |

The decks take 169 of the 187 CPU-minutes, the `model` bench about 8 (105 to 144 s a corner), and
the flow, the faults and the four cell configurations the rest. The run is still 67 CPU-minutes
over the limit. Eight runs at once cost much of it: a copy of the `pa` run at tt took 37.8 s of CPU
alone on this machine, 39.4 and 41.3 s as two copies at once, and 60 s in CI. Scaled by that ratio,
the decks' 169 CPU-minutes would be about 114 with two runs at once, so on a 2-core machine the
whole run needs about 130 CPU-minutes, about 65 minutes of wall time. This is an estimate from one
deck; CI was not run on two cores. A second clean-clone `.ci/run`, of commit ffdf6d3 (the same
design and decks), gave the same figure for every row in 1409 s and 164.6 CPU-minutes, so the CPU
time of one run moves by over a tenth between runs of the same work on this machine. The `codes` sweep was not split, since its one run
(12 minutes) starts early and ends well before the last `codestep` and `edge` runs. The remaining
savings are deck by deck: the comparisons at a truncation tolerance of 30 held every timing figure
of `codestep`, `edge`, `startup`, `stop` and `clear` within tolerance (about a sixth of their time
more), and `driver_block` repeats its energy and bound cases in each of its 30 mismatch samples.

## CI time, second pass

The decks were gone through again for the 120 CPU-minutes that CI must stay under. Every run
below is `signoff sim signoff/reeftx.toml BENCH --corner CORNER --at ... -j 1` on commit cb5406c,
or on a scratch copy of it with the one deck change named, two runs side by side beside other work
on this machine. Seconds are those of the ngspice run, and only the two of a pair compare. The
`driver_skew` samples are a run of commit de804da and the `driver_block` samples one of a0833ca,
with neither deck changed between them (`signoff sim signoff/reeftx.toml BENCH --corner tt
--samples 30 -j 2`), and the kept `edge`, `stop` and `fsk`
decks were run again at commit 8e532eb, at ss_cold, ff_cold and tt, with the same figures as
their scratch copies.

### Where the time goes

A whole-core run takes about 3.9 Newton iterations an accepted step at 2.8 to 2.9 ms each, 64 %
of it in loading the devices (`rusage all` added to scratch copies of `edge` and `codestep` at
tt). The steps are held by the maximum step and by the carrier sources' corners (On the retimed
design, under Truncation tolerance), so a deck costs about its simulated time over its maximum
step, and a larger truncation tolerance does not move that.

The `edge` deck is no slower than the others. Beside `codestep` at tt it ran at 0.57 s a simulated
ns against 0.60, with 203 and 204 iterations a ns and 2.80 and 2.92 ms an iteration. A mismatch
sample costs no more than the nominal run (60 and 72 s against 88 s, three runs at once, with 25237
and 25491 iterations against 25376). Saving `v(ant)` alone rather than its 13 vectors took 47 s
against 46 s with the same steps. We take its 0.71 s a ns in the CI run of e8c68c6 to reflect the
machine's load while its runs ran (`deck_times.py` measures wall time), not the deck. Its record
ran 16 ns past the last window that the measurement reads: the third antenna cycle after the second
data edge ends at 108.7 ns at ss_cold with the 440 MHz carrier 150 ps early (that run's record cut
at 108 ns fails, cut at 109 ns gives the same figures).

The `codestep` measurement reads three carrier cycles either side of each of its four steps,
about 64 ns of the 215 ns. The steps must follow reference edges 50 ns apart, and the last needs
about 10 ns after it, so only the 50 ns before the first step could go. It cannot, because the
figures still move with the time since the start at the slow corners. The carrier buffers' bias
starts from an operating point with no carrier and settles with a time constant of up to 35 ns
(`buffer_block`). Three attempts at a shorter start, none kept:

| Attempt | Run | Before / after | Seconds |
|---|---|---|---|
| reference edges 30 ns earlier in a scratch fixture (data edges at 20 and 70 ns, 82 ns record) | edge, ss_cold, 440 MHz carrier 150 ps early | gate pulse 44.42 / 42.65 %, select margin 0.608 / 0.664 ns; at the second edge alone 44.42 / 44.04 % | 58 / 38 |
| en falling 50 ns earlier (51.1 ns, the same carrier phase) | clear, ff_cold, 420 MHz | drain peak at the clear 1.2146 / 1.2123 V, clear pulse 38.68 / 38.75 % | 41 / 24 |
| same | clear, ss_cold, 420 MHz | clear pulse 31.85 / 33.69 %, drain peak at the clear 1.0872 / 1.0854 V | |
| same | clear, ss_hot, 440 MHz | clear pulse 33.14 / 34.86 %, drain peak at the clear 1.0640 / 1.0784 V | |
| carrier stopped 50 ns earlier (13 or 12 cycles in) | stop, ff_cold, stopped high | drain peak 1.5123 / 1.5108 V, restart pulse 42.65 / 42.64 % | 42 / 27 |
| same | stop, ss_cold, stopped high | restart pulse 25.03 / 26.25 %, drain peak 1.3782 / 1.3735 V, peak before the stop 1.195 / 1.250 V | 45 / 33 |

The clear and stop attempts pass at ff_cold and fail at the slow corners by 1.2 to 1.8 points of
gate pulse, and the edge attempt fails by 1.8 points at ss_cold. The same drift is in the present
decks: in the edge attempt the second data edge, 50 ns after the first in both, still moved by 0.37
point between 70 and 100 ns. Carrier sources that rest at their mean before the first edge, as in
`select_block`, would start the bias near its running value, but they move today's figures at the
slow corners, so they would be a change of the benches to be reviewed for itself, not a shorter
run.

### Longer maximum steps

The figures read from gate edges move by 0.08 to 0.23 point with a longer maximum step, about as
much at 30 ps as at 35 ps, against the tolerance of 0.1 point. None of these was kept:

| Bench, run | Maximum step | Before / after | Seconds |
|---|---|---|---|
| codestep, ss_hot, code at 0.3 ns, carriers 0.2 ns late | 50 ps | 43.493 / 43.267 % | 93 / 65 |
| same | 35 ps | 43.493 / 43.401 % | |
| same | 50 ps, truncation tolerance 7 | 43.493 / 43.538 % | 92, beside the 35 ps run at 79 |
| codestep, ss_cold, code at 1.5 ns, carriers on the edge | 35 and 30 ps | 44.509 / 44.369 and 44.375 % | |
| codestep, tt, code at 0.9 ns | 35 ps | 44.272 / 44.181 % | |
| edge, ss_cold, 440 MHz carrier 150 ps early | 35 ps | gate pulse 44.415 / 44.218 %, period error 1.095 / 1.046 %, select margin 0.608 / 0.597 ns | 58 / 45 |
| same | 30 ps | gate pulse 44.415 / 44.207 % | |
| edge, ss_hot, 440 MHz carrier 150 ps late | 35 ps | gate pulse 43.212 / 43.134 %, period error 2.323 / 2.288 % | |
| pa, ss_hot, 420 MHz | 50 ps | efficiency 70.367 / 70.488 %, output power 0.016 dB, drain peak 10.5 mV | |
| clear, ff_cold, 420 MHz | 50 ps | clear pulse 38.68 / 37.70 %, drain peak at the clear 8.4 mV | |
| stop, ff_cold, stopped high | 50 ps | restart pulse 42.65 / 41.93 %, drain peak 4.9 mV | |
| standby, tt | 100 ps | standby power within 0.01 %, gates at rest 0.7 mV higher | 49 / 46 |

The `standby` step passes but saves too little to take. The `select_block` and `enable` decks took
longer steps within tolerance (below).

### Changes kept

| Bench | Change | Run | Figures, before / after | Seconds a run | Seconds a simulated ns |
|---|---|---|---|---|---|
| driver_skew (new), gate_skew_block row | the skew alone on driver_block's stimulus, 18.5 ns | tt, 30 samples, against driver_block's | every sample within 0.007 ps, 8.54 to 15.68 ps, worst sample 17 | 17.9 / 6.8 | 0.32 / 0.37 |
| edge | record 125 to 114 ns | ss_hot, 440 MHz carrier 150 ps late | the same to the last digit | 51 / 48 | 0.41 / 0.42 |
| startup | records 300, 400, 200 to 200, 340, 170 ns; 100 ps step in the late-carrier case | ss_hot | late-carrier settling 166.46 / 164.77 ns, from the carriers' start 16.18 / 14.52 ns, gates with no carrier 2.64 / 2.53 mV, the rest the same | 127 / 87 | 0.14 / 0.12 |
| same | same | ss_cold | settling 164.81 / 164.79 ns, from the carriers' start 14.537 / 14.545 ns, gates with no carrier 2.51 / 2.42 mV, the rest the same | 126 / 88 | 0.14 / 0.12 |
| stop | record 150 to 138 ns | ff_cold, stopped high | the same to the last digit | 60 / 62, with 0.92 of the steps | 0.40 / 0.45 |
| fsk | truncation tolerance 30 | tt | as in the table under Truncation tolerance | 394 / 377 | 0.38 / 0.36 |
| select_block | maximum step 5 to 10 ps | tt | select margin 0.9163 / 0.9151 ns, delay 0.5174 / 0.5189 ns, carrier path 151.55 / 151.72 uW, ref_clk delay 179.51 / 179.56 ps, rise 60.40 / 60.82 ps | 12 / 7 | 0.11 / 0.06 |
| same | same | ss_cold | select margin 0.7449 / 0.7441 ns, carrier path 114.48 / 114.46 uW, ref_clk delay 247.73 / 247.83 ps, rise 79.66 / 80.02 ps | 11 / 6 | 0.10 / 0.06 |
| enable | maximum step 50 to 100 ps | ff_cold | gates with en low 70.505 / 70.505 mV, after en rises 9.636 / 9.578 mV | 31 / 25 | 0.26 / 0.21 |

The `driver_skew` deck is `driver_block`'s first run up to `en` falling, with the code at 15
throughout and only the skew measured, in `measure/driver_skew.py` with its tests. Sample for
sample it gives `driver_block`'s skew within 0.007 ps, so it draws the same mismatch. The nominal
`driver_block` runs keep every figure for the predriver's configuration and the model. The two
30-sample runs ran one after the other, two samples at once; side by side the ratio was 0.36 to
0.37. At ss_hot, ss_cold and ff_cold (two samples each) the last gate fall of the window came by
16.6 ns. The `startup` settling moved by less than one carrier period, which is the resolution of
that measurement, as when its records were first cut. The `stop` record holds the restart's last
window, which ends by 128.5 ns at ss_cold after a stop high (records of cb5406c cut at 128 ns fail
there), and the planted `pulse_bound_cut`, applied to a scratch copy with the shorter deck, still
reads 5.78 V at ss_cold and 5.32 V at ff_cold. The `select_block` step moves the model's
carrier-path power by 0.1 % and ref_clk's rise by 0.4 ps, inside the 85 ps that the flow's
constraints take. A single pair cannot resolve a few percent on this shared machine (the shorter
`stop` run took the longer), so the estimate below takes the step count for `stop`.

### Estimate

Scaling each bench's minutes in the CI run of e8c68c6 by its ratio above:

| Bench | CPU-minutes, e8c68c6 | Ratio | Estimate |
|---|---|---|---|
| driver_block, now driver_skew | 10.5 | 0.38 | 4.0 |
| edge | 31.2 | 0.94 | 29.3 |
| startup | 18.1 | 0.69 | 12.5 |
| stop | 9.4 | 0.92 | 8.6 |
| fsk | 32.4 | 0.96 | 31.0 |
| select_block | 6.1 | 0.58 | 3.5 |
| enable | 1.9 | 0.81 | 1.5 |

These seven drop from 109.6 to about 90 CPU-minutes, and the stop fault's four runs and the
model bench's `select_block` runs save under a minute more, so a clean-clone run would take about
20 CPU-minutes less: about 167 against the 187 of e8c68c6, or 147 against the 165 of ffdf6d3.
CI was not run. That is still over 120. Under the tolerances of Longer time steps the remaining
decks are held by their start and their maximum step, and the largest remaining factor is the
number of runs at once: a `pa` run took 37.8 s of CPU alone and 60 s in CI (CI time on the
bond-wire fixture).

## Carrier sliding down

`make carrier_slide` runs `sweeps/carrier_slide.sp`: the fixture's chirp source (a tanh of a sine
in series with the 420 MHz pulse source, which it replaces when `slide` = 1) holds 420 MHz for
100 ns and then falls linearly to 250 MHz over 2 us at code 15 with `en` high. Its table is in the
carrier slide notes, from a run of commit 26dca46 (the MIM decap, a truncation tolerance of 20).
At tt the drain stays at 1.22 to 1.34 V down to 370 MHz, passes 1.8 V near 355 MHz, peaks at
2.20 V between 310 and 320 MHz and falls back under 1.8 V near 255 MHz, close to the 265 to
355 MHz band that an ideal switch gives. The drain passes 1.8 V from about 365 to
255 MHz at ff_cold, peaking at 2.45 V near 315 MHz, and from about 335 to 265 MHz at ss_hot,
peaking at 1.95 V. The three runs took 16 minutes on three cores. A pulse bound does not help
here, since every half period stays under 2 ns, so the clear on loss of lock must disable the
core first.

## Narrower carrier buffer and select enable

The carrier buffer's first stage went from 1.5/0.84 um to 0.84/0.5 um and its chain tapers to a
1.0/0.42 um output stage (commits c0d27a5 to 260a637), and the tone select's latch enable now
opens only after a reference edge that changes the select, so it no longer switches every carrier
cycle (commit e960452). `buffer_block` at tt gives 27.1 uA a buffer against 33.7 uA, duty 51.4 %
and 242 ps of delay, and `select_block` 139.4 uW for both buffers and the select with the
predriver's carrier input as load. Failures met on the way, from those commits:

- With the first-stage and replica pfets at L = 0.18 um, the gate pulse after a stop low fell to
  14 % at ss_cold, so the replica went back to 0.15 um (e0541a4), and then the first stage too
  (260a637).
- With the former predriver the buffer of 260a637 kept the restart pulse at 26 % or more at
  ss_cold and ss_hot. With the NOR units it gives 10.8 % at ss_cold (stopped high), against 23.7 %
  with the former buffer and the NOR units (`signoff sim signoff/reeftx.toml stop --corner
  ss_cold,ss_hot` on a scratch merge). The former buffer leaves the core at 0.655 mW (`fsk`, tt,
  same merge), over the 0.65 mW budget, so the narrower buffer was kept and the pending row
  carries the lower figure.

## CI time with the NOR units

The clean-clone `.ci/run` of commit f0e54be ended with exit 0 in 1666 s and 158.8 CPU-minutes,
with every configuration in SIGNOFF PASS except the whole path's SIGNOFF OPEN on its two pending
rows. The run of 2be6689 (same design) took 1576 s and 155.9 CPU-minutes while two other
simulations shared the machine. The limit of 120 CPU-minutes is still missed by about 39 minutes.
A contention check (one `driver_block` deck copied and run 1, 4 and 8 at once) gave 26.9, 22.4 and
23.2 s of CPU a run, so fewer runs at once would not by itself close the gap for the short decks;
the whole-core decks were not checked this way.
