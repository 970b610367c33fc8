# reeftx datasheet

reeftx is a 420/440 MHz binary-FSK transmit back end on SKY130 for a capsule-endoscope SoC. Two
phase-locked square carriers, AC-coupled into self-biased buffers, both rise on each edge of a
20 MHz reference. The data selects one of them through a transmission-gate select that changes only
while both buffered carriers are high, so the tone changes with continuous phase at 20 Mb/s. A
code-gated predriver, whose pulse bound ends any gate pulse that a stopped carrier would stretch,
drives a 4-bit binary-weighted class-E switch array, which with a MIM shunt
capacitor and an off-chip choke, series tank and L-match delivers the tone into a 50 ohm antenna.
A power-ramp sequencer steps the 4-bit code up on enable and down on disable. The core is fed
through bond wires and carries its own damped decap, and while `en` is low the carrier buffers'
bias is off, so a disabled core with the carriers and the reference running draws about 2 uW from
`vdd`. The carrier sources' own power in standby is not part of that figure (Operating rules).

## Results

Worst corner of each row, on transistors. The last column is the clean-clone `.ci/run` of commit
f0e54be, on the bench fixture with 1 nH bond wires and 50 fF pads on both core supplies, with the
switch array, predriver, soft cap and decap drawn and extracted with capacitance and the carrier
buffers and tone select as schematics. The column before it is the clean-clone CI run of commit
e8c68c6 on the same fixture, with NAND-and-inverter predriver units and wider carrier buffers.

| Figure | Limit | e8c68c6 | f0e54be | Where, f0e54be |
|---|---|---|---|---|
| Output power at code 15 | at least -16 dBm | -10.17 dBm | -10.18 dBm | ss_hot, 440 MHz |
| Drain efficiency at code 15 | at least 50 % | 70.4 % | 70.4 % | ss_hot, 420 MHz |
| Second harmonic | at most -30 dBc | -36.4 dBc | -36.4 dBc | ff_cold, 420 MHz |
| Shortest gate pulse at a data edge | at least 40 % | 43.2 % | 43.2 % | ss_hot |
| Third-cycle period error after a data edge | at most 2 % | 1.07 % | 1.02 % | tt |
| Bits on the wrong tone, 20 bits of PRBS7 | 0 | 0 | 0 | every corner |
| Code span, code 1 to 15 | at least 6 dB | 6.36 dB | 6.40 dB | tt |
| Smallest power step, codes 1 to 15 | at least 0 dB | 0.038 dB | 0.039 dB | tt |
| Total power, code 15, 20 Mb/s | at most 1.2 mW | 0.772 mW (38.6 pJ/bit) | 0.637 mW (31.9 pJ/bit) | tt |
| Buffer start-up after the supply ramp | at most 1000 ns | 166 ns | 186 ns | ss_hot |
| Bias loop phase margin | at least 45 deg | 84.7 deg | 84.7 deg | ss_hot |
| Peak drain voltage at code 15, steady tone | at most 1.8 V | 1.46 V | 1.45 V | ff_cold, 420 MHz |
| Peak drain voltage, selected carrier stopped high | at most 1.8 V | 1.51 V | 1.51 V | ff_cold |
| Supply ripple at the core's pads | at most 50 mV | 18.0 mV | 9.6 mV | tt |
| Core power from `vdd` with `en` low | at most 40 uW | 1.86 uW | 2.19 uW | tt |
| Global efficiency, antenna over all supply power | 21 %, stretch | 16.9 % | 20.3 % | tt |

The start-up figure is the `startup` deck's own late-carrier delay (250 ns after the ramp) less
the ramp, plus the buffers' settling. The project's further rows (select margin, gate
skew, clear and enable, stopped carrier) are in the README's results table, from the same run.

By corner at code 15, extracted transistors against the real-number model, from the `model` bench
in the same run. The transistor figures come from the model bench's own short steady-tone deck.

| Corner | Transistors, 420 / 440 MHz | Model, 420 / 440 MHz | Efficiency, transistors | Efficiency, model | Model error |
|---|---|---|---|---|---|
| tt | -8.35 / -9.36 dBm | -8.69 / -9.67 dBm | 73.5 / 75.2 % | 73.4 / 75.0 % | 0.34 dB |
| ss_hot | -9.22 / -10.15 dBm | -9.55 / -10.47 dBm | 70.5 / 72.4 % | 70.6 / 72.5 % | 0.33 dB |
| ss_cold | -8.97 / -9.97 dBm | -9.29 / -10.27 dBm | 73.0 / 74.6 % | 73.0 / 74.6 % | 0.32 dB |
| ff_cold | -7.59 / -8.64 dBm | -7.98 / -8.98 dBm | 75.4 / 76.6 % | 75.2 / 76.5 % | 0.39 dB |

## Plots

Output power and drain efficiency against code on both tones, from the model at tt
(`make plots`, `tools/plot_model.py` with the typical parameters). The model reads 0.34 dB below
the transistors at code 15.

![Model output power and efficiency against code](plots/model_codes_tt.png)

Switch gate, drain and antenna at the two data edges of the `edge` bench at tt, extracted
(`make plots`, whose title names the commit of the run).

![Gates, drain and antenna at a data edge](plots/edge_tt.png)

Layout of the switch array, predriver, soft cap and decap (`make plots`, from the built GDS).

![Switch array](plots/switch_array_layout.png)
![Predriver](plots/predriver_layout.png)
![Soft cap](plots/soft_cap_layout.png)
![Decap](plots/decap_layout.png)

## Operating rules

- **Carrier waveform.** The results above are from square carriers of 0.8 V p-p with 100 ps
  edges through 1 kohm, the benches' sources. The buffers' first stage is biased 100 to 150 mV
  below its trip point, so its output duty depends on the carrier's slope at that level and on
  the offset between the replica and the first stage, which mismatch moves. A sine carrier of the
  same swing has failed the output power and drain efficiency rows at ss_cold and code 15 with a
  mismatch sample, so the results are stated for square carriers only. No bench uses slower
  carrier edges or another source resistance.
- **Carrier skew and offset.** The skew sweep (`make skew_sweep`, run of commit 0786ec3, recorded
  in the carrier skew notes) ran at tt and ss_cold only and measured the gate pulse and the period
  error, not the drain. It puts the third-cycle period error at 2 % with the 440 MHz carrier
  124 ps late at tt and 130 ps late at ss_cold, and the gate pulse at 40 % with it 139 ps early at
  ss_cold when both carriers lead the reference by 1 ns. The synthesizers must therefore hold the
  440 MHz carrier between 130 ps early and 120 ps late of the 420 MHz one. Both carriers must rise
  0 to 0.2 ns after the reference edge at the core's pins, which the code-step rows cover (the
  sequencer's code then arrives 0.3 to 1.5 ns after the edge). This window holds the gate pulse
  and the period error at tt and ss_cold only. At ff_cold and code 15, a data edge at either end
  of the window takes the drain above the 1.8 V rating of nfet_01v8, so the window fails there.
  At ss_hot its late end sits at the 2 % period-error limit, with no margin. No recorded sweep of
  the project's covers ss_hot, ff_cold or the drain peak at a skewed data edge, and no narrower
  window has been derived. This stands open in the pending list.
- **Carrier stopped.** With the selected carrier stopped at code 15 and `en` high (`stop` bench,
  every corner, same run), the predriver's pulse bound ends the gate pulse after 2.2 to 3.5 ns and
  turns on the soft cap's damping switch, so the drain peaks at 1.31 to 1.51 V when the carrier
  stops high. When it stops low the drain still rings to 2.18 to 2.75 V, above the 1.8 V rating of
  nfet_01v8, which stands open in the pending list. The carriers must therefore never stop while
  `active` is high, and `active` must fall as soon as either synthesizer loses lock; the core's
  own clear on loss of lock comes with the synthesizers. After a restart the gates run short
  pulses (down to 10.8 % at ss_cold) for about four cycles, while the buffer's bias recovers.
- **Carrier sliding down.** A carrier that slides from 420 to 250 MHz in 2 us at code 15 with
  `en` high, as when a synthesizer loses lock (`make carrier_slide`, recorded in the carrier slide
  notes, commit 26dca46), takes the drain over 1.8 V below about 355 MHz at tt (365 MHz at
  ff_cold, 335 MHz at ss_hot), with peaks of 2.20, 2.45 and 1.95 V near 315 MHz. The pulse bound
  does not act here, since no half period reaches it. The core must therefore be disabled before a
  carrier leaves its band.
- **Standby.** While `en` is low the carrier buffers' bias is off and their outputs rest low, and
  `ref_clk` keeps running. With the carriers and the reference running, the core then draws
  2.19 uW from `vdd` at tt (`standby`, CI run of f0e54be), and the `standby_power` row counts
  `vdd` alone. An nfet in each buffer holds the first stage's gate to ground, so each carrier
  source still drives its 150 fF coupling capacitor through the whole 0.8 V swing every cycle,
  into that clamp. That takes up to 150 fF x (0.8 V)^2 x f from each source, about 40 uW at
  420 MHz and 42 uW at 440 MHz, spent in the source's resistance and the clamp. The `standby`
  bench does not measure it. Stopping the carriers once `active` has fallen removes it. The
  buffers settle within 56.5 ns of `en` rising (ss_cold), well inside the sequencer's first 16
  reference cycles.
- **Supply.** The figures hold with 1 nH bond wires and 50 fF pads on `vdd` and `vss`. The core's
  31 pF decap of stacked MIM capacitors, damped by a metal resistor to a Q of 0.6 to 1.3 over the
  corners, puts the supply resonance at 600 to 680 MHz and holds the supply at the pads to 9.6 mV
  peak at code 15 and tt.
- **Sequencer handover.** The SoC enables the sequencer only after both synthesizers lock, and
  keeps the reference and both carriers running until `active` falls. A ramp-down from code 15
  takes 15 x 16 x 50 ns = 12 us. A reset lowers `active` at once, and the `clear` bench holds the
  drain peak to 1.34 V at worst for a clear in the middle of a gate pulse.

## Error budget

At tt, code 15, 20 Mb/s with the data alternating between the tones. Each line names its source:
the block benches with the drawn cells extracted, or the model's steady state with their
parameters. The first table is from the model bench at tt in the clean-clone `.ci/run` of commit
e8c68c6, whose switch array and drain network have not changed.

| Step | 420 MHz | 440 MHz | Source |
|---|---|---|---|
| Switch on-resistance at code 15 | 24.4 ohm | 24.4 ohm | `switch_block` |
| Drain rail power | 184.3 uW | 143.9 uW | model |
| Switch loss (on-resistance and discharge of the drain at turn-on) | 15.6 uW | 10.3 uW | model |
| Rail and choke DC resistance | 0.6 uW | 0.3 uW | model |
| Switch efficiency | 91.2 % | 92.6 % | model |
| Tank inductor loss | 22.7 uW | 17.1 uW | model |
| Match inductor loss | 9.4 uW | 7.5 uW | model |
| Choke loss | 0.7 uW | 0.7 uW | model |
| Antenna power | 135.3 uW (-8.69 dBm) | 107.9 uW (-9.67 dBm) | model |
| Drain efficiency | 73.4 % | 75.0 % | model |

| Core power | Block bench | Source |
|---|---|---|
| Two carrier buffers, 27.1 uA each at 1.8 V | 97.7 uW | `buffer_block` |
| Tone select (carrier path less the buffers), with the predriver's carrier input as load | 41.7 uW | `select_block` |
| Predriver and switch gates, 657.5 fJ a cycle at 430 MHz | 282.7 uW | `driver_block` |
| Sum of the core's blocks | 422.1 uW | |
| Whole core on transistors, 20 bits of PRBS7 (`fsk`), bond-wire fixture | 460.9 uW | CI run of f0e54be |
| Drain rail in the same run | 176.4 uW | `fsk` |
| Total | 637.3 uW, 31.9 pJ/bit | `fsk` |
| Carrier sources, through the coupling capacitors, outside the supply figures | 5.2 uW | `fsk` |

The block figures are from `signoff run signoff/predriver.toml` (`driver_block`) in the
clean-clone `.ci/run` of commit f0e54be and from `signoff sim signoff/reeftx.toml BENCH --corner tt
--samples 0` at the same commit (`buffer_block`, `select_block`). They leave 38.8 uW of the whole
core untraced, against the 30 uW that the budget allows, which stands open in the pending list.
The split of the `fsk` run by block, which placed every microwatt of the former design (commit
e8c68c6: the predriver 36.9 uW and the select 16.5 uW over their block benches), was not repeated
on this design. The model's lines above are from the CI run of e8c68c6 and were not redone either.

## Power-ramp sequencer

`rtl/power_ramp.sv` steps the code one step every 16 reference cycles toward the target while
`enable` is high and toward 0 while it is low, from wherever the ramp stands, and holds `active`
high from `enable` until one reference period after the code reaches 0. `active` drives the core's
`en` and resets low. Figures from the clean-clone `.ci/run` of commit 53fc0eb:

| Figure | Limit | Result |
|---|---|---|
| Failures of the self-checking bench around the model (89 steps, each with the model's antenna power checked) | 0 | 0 |
| Unknown outputs after reset, whatever the inputs do | 0 | 0 |
| Route violations, stock OpenROAD flow on sky130hd | 0 | 0 |
| Worst setup slack, slow and fast, 5 % derate | at least 0 ns | 0.0435 ns (slow) |
| Worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.151 ns (fast) |
| Code pins' change after the reference edge at the core | 0.3 to 1.5 ns | 0.475 (fast) to 1.457 ns (slow) |

The code window was set to keep the step clear of the former predriver's masters closing, which
the `codestep` sweep put at 1.7 ns (ff_cold) to 2.0 ns (ss_cold) (design notes, Code arrival
window). Where the retimed head's masters close has not been swept. In the clean-clone `.ci/run`
of commit f0e54be the `codestep` rows hold the gate pulse at 43.63 % or more and count no cycle at
a stray code at 0.3, 0.9 and 1.5 ns on both tones at all four corners, and with the carriers 0.2 ns
late (code at 0.3 ns) or on the reference edge (code at 1.5 ns).

## Planted faults

Each is a patch applied to a copy of the project, and each is caught in the clean-clone `.ci/run` of commit f0e54be:

| Fault | Caught by | Figure |
|---|---|---|
| Bit-2 switch units drawn and netlisted at half width | `bit_weights` | 51.0 to 53.5 % weight error, against 2 % |
| Carrier buffer with an odd number of inversions | `buffer_rests_low` | output rests at 1.62 to 1.80 V, against 0.1 V |
| A bit-2 predriver unit tapped from the bit-3 bit wire | LVS in the predriver's own configuration | unmatched nets |
| The pulse bound cut from the carrier trunk's NAND3 | `stop_high_drain_peak` | 5.02 to 5.50 V, against 1.8 V |
| Sequencer stepping every 15 reference cycles | `logic_bench` | 173 failures, against 0 |
