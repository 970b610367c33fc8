# reeftx datasheet

reeftx is a 420/440 MHz binary-FSK transmit back end on SKY130 for a capsule-endoscope SoC. Two
phase-locked carriers, AC-coupled into self-biased buffers, both rise on each edge of a 20 MHz
reference. The data selects one of them through a transmission-gate select that changes only
while both buffered carriers are high, so the tone changes with continuous phase at 20 Mb/s. A
code-gated predriver drives a 4-bit binary-weighted class-E switch array, which with a MIM shunt
capacitor and an off-chip choke, series tank and L-match delivers the tone into a 50 ohm antenna.
A power-ramp sequencer steps the 4-bit code up on enable and down on disable.

## Results

Worst corner of each row, on transistors. The extracted column is the clean-clone `.ci/run` of
commit 53fc0eb (every configuration SIGNOFF PASS), with the switch array, predriver and soft cap drawn and extracted with capacitance
and the carrier buffers and tone select as schematics. The schematic column is the CI run of
commit fd9879a, the first cut with wire estimates and a 1.3 um unit switch. The schematic was not
rerun with the present sizes.

| Figure | Limit | Schematic, first cut | Extracted | Where, extracted |
|---|---|---|---|---|
| Output power at code 15 | at least -16 dBm | -11.07 dBm | -10.22 dBm | ss_hot, 440 MHz |
| Drain efficiency at code 15 | at least 50 % | 62.9 % | 70.4 % | ss_hot, 420 MHz |
| Second harmonic | at most -30 dBc | -36.6 dBc | -36.6 dBc | ff_cold, 420 MHz |
| Shortest gate pulse at a data edge | at least 40 % | 46.0 % | 45.1 % | ss_hot |
| Third-cycle period error after a data edge | at most 2 % | 0.99 % | 1.03 % | ss_hot |
| Bits on the wrong tone, 20 bits of PRBS7 | 0 | 0 | 0 | every corner |
| Code span, code 1 to 15 | at least 6 dB | 11.1 dB | 6.35 dB | tt |
| Smallest power step, codes 1 to 15 | at least 0 dB | 0.004 dB | 0.038 dB | tt |
| Total power, code 15, 20 Mb/s | at most 1.2 mW | 0.489 mW | 0.834 mW (41.7 pJ/bit) | tt |
| Buffer start-up after the supply ramp | at most 1000 ns | 419 ns | 419 ns | ss_hot |
| Bias loop phase margin | at least 45 deg | 87.4 deg | 87.4 deg | ss_hot |
| Peak drain voltage at code 15 | at most 1.8 V | 1.36 V | 1.42 V | ff_cold, 420 MHz |

The project's further rows (select margin, gate skew, clear and enable) are in the README's
results table, from the same runs.

By corner at code 15, extracted transistors against the real-number model, from the `model` bench
in the clean-clone `.ci/run` of commit 53fc0eb. The transistor figures come from the model bench's
own short steady-tone deck.

| Corner | Transistors, 420 / 440 MHz | Model, 420 / 440 MHz | Efficiency, transistors | Efficiency, model | Model error |
|---|---|---|---|---|---|
| tt | -8.39 / -9.40 dBm | -8.77 / -9.74 dBm | 73.5 / 75.3 % | 73.5 / 75.1 % | 0.37 dB |
| ss_hot | -9.27 / -10.21 dBm | -9.62 / -10.53 dBm | 70.6 / 72.7 % | 70.7 / 72.6 % | 0.35 dB |
| ss_cold | -9.09 / -10.04 dBm | -9.42 / -10.36 dBm | 72.9 / 74.8 % | 73.0 / 74.8 % | 0.33 dB |
| ff_cold | -7.64 / -8.67 dBm | -8.05 / -9.04 dBm | 75.3 / 76.7 % | 75.2 / 76.6 % | 0.41 dB |

## Plots

Output power and drain efficiency against code on both tones, from the model at tt
(`make plots`, `tools/plot_model.py` with the typical parameters). The model reads 0.37 dB below
the transistors at code 15.

![Model output power and efficiency against code](plots/model_codes_tt.png)

Switch gate, drain and antenna at the two data edges of the `edge` bench at tt, extracted
(the design notes give the run).

![Gates, drain and antenna at a data edge](plots/edge_tt.png)

Layout of the switch array, predriver and soft cap (`make plots`, from the built GDS).

![Switch array](plots/switch_array_layout.png)
![Predriver](plots/predriver_layout.png)
![Soft cap](plots/soft_cap_layout.png)

## Operating rules

- **Carrier skew.** The skew sweep (`make skew_sweep`, recorded in the carrier skew notes, tt and
  ss_cold only) puts the third-cycle period error at 2 % with the 440 MHz carrier 124 ps late at
  tt and 130 ps late at ss_cold, and the gate pulse at 40 % with it 139 ps early at ss_cold when
  both carriers lead the reference by 1 ns. The synthesizers must therefore hold the 440 MHz
  carrier between 130 ps early and 120 ps late of the 420 MHz one, and both within 1 ns of the
  reference edge. ss_hot and ff_cold were not swept.
- **Carrier stopped high.** With the selected carrier stopped in its high half at code 15
  (`make stopped_carrier`, all four corners), the switch stays on for 9.5 to 17.4 ns and the
  drain then peaks at 5.0 to 6.2 V, far above the 1.8 V rating of nfet_01v8. Dropping `en` one
  reference period later changes nothing, since the switch has released by then. The carriers
  must never stop while `active` is high.
- **Sequencer handover.** The SoC enables the sequencer only after both synthesizers lock, and
  keeps the reference and both carriers running until `active` falls. A ramp-down from code 15
  takes 15 x 16 x 50 ns = 12 us. A reset lowers `active` at once, and the `clear` bench holds the
  drain peak to 1.36 V at worst for a clear in the middle of a gate pulse.

## Error budget

At tt, code 15, 20 Mb/s with the data alternating between the tones. Each line names its source:
the block benches with the drawn cells extracted, or the model's steady state with their
parameters. `switch_block`, `select_block` and `driver_block` and the model are those that the
model bench ran at tt in the clean-clone `.ci/run` of commit 53fc0eb. `buffer_block`, which no row
uses, is from `signoff sim signoff/reeftx.toml buffer_block --corner tt` on the working tree that
became commit dfddf2f; its deck and the buffer have not changed since.

| Step | 420 MHz | 440 MHz | Source |
|---|---|---|---|
| Switch on-resistance at code 15 | 24.4 ohm | 24.4 ohm | `switch_block` |
| Drain rail power | 180.9 uW | 141.5 uW | model |
| Switch loss (on-resistance and discharge of the drain at turn-on) | 15.2 uW | 10.0 uW | model |
| Rail and choke DC resistance | 0.5 uW | 0.3 uW | model |
| Switch efficiency | 91.3 % | 92.7 % | model |
| Tank inductor loss | 22.3 uW | 16.8 uW | model |
| Match inductor loss | 9.2 uW | 7.4 uW | model |
| Choke loss | 0.7 uW | 0.7 uW | model |
| Antenna power | 132.9 uW (-8.77 dBm) | 106.2 uW (-9.74 dBm) | model |
| Drain efficiency | 73.5 % | 75.1 % | model |

| Core power | Power | Source |
|---|---|---|
| Two carrier buffers, 32.4 uA each at 1.8 V | 116.6 uW | `buffer_block` |
| Tone select (carrier path less the buffers), with the sequencer's clock buffer as load | 30.4 uW | `select_block` |
| Predriver and switch gates, 1104 fJ a cycle at 430 MHz on average | 474.7 uW | `driver_block` |
| Drain rail, mean of the tones | 161.2 uW | model |
| Sum | 782.9 uW, 39.1 pJ/bit | |
| Model, alternating data | 784.0 uW, 39.2 pJ/bit | model bench's steady-tone testbench |
| Whole core on transistors, 20 bits of PRBS7 (`fsk`) | 834 uW, 41.7 pJ/bit | CI run of commit 53fc0eb |

The sum of the block lines falls 51 uW (6 %) short of the whole-core run. The block benches leave
out the select's output stage driving
the predriver, and the supply's 0.5 ohm. These have not been measured apart. The predriver takes
61 % of the core power, nearly three times the 170 uW of the original budget, because of its
extracted wiring and the wider devices that keep its gate edges together under mismatch.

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

The code window keeps the step clear of the predriver masters' closing, which the `codestep` sweep
put at 1.7 ns (ff_cold) to 2.0 ns (ss_cold); there a 7 to 8 step runs one carrier cycle at code
15 (design notes, Code arrival window). The `codestep` rows hold the gate pulse at 45.26 % or more
and count no cycle at a stray code at 0.3, 0.9 and 1.5 ns on both tones at all four corners.

## Planted faults

Each is a patch applied to a copy of the project, and each is caught in the same CI run:

| Fault | Caught by | Figure |
|---|---|---|
| Bit-2 switch units drawn and netlisted at half width | `bit_weights` | 51.0 to 53.5 % weight error, against 2 % |
| Carrier buffer with an odd number of inversions | `buffer_rests_low` | output rests at 1.62 to 1.80 V, against 0.1 V |
| A bit-2 predriver unit tapped from the bit-3 code trunk | `code_step_stray` (and LVS in the predriver's own configuration) | 31 to 33 stray cycles, against 0 |
| Sequencer stepping every 15 reference cycles | `logic_bench` | 173 failures, against 0 |
