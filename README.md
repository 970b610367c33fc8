# reeftx

reeftx is a 420/440 MHz binary-FSK transmit back end for a capsule-endoscope SoC on SKY130. It
takes two phase-locked carriers, a 20 MHz reference and a 20 Mb/s image stream, and sends the
stream through a class-E power amplifier into a 50 ohm antenna.

Both carriers complete whole cycles in every reference period and rise together on its rising
edge. The data selects one of them directly, and the select changes only while both buffered
carriers are high, just after the reference edge. The tone therefore changes with continuous
phase and with no short pulse on the switch gates, and no PLL loop bandwidth limits the data
rate. A 4-bit code sets the output power through a binary-weighted switch array.

```
 car_lo 420 MHz -> carrier_buffer --+--> tone_select --> predriver --> switch_array --+-- drain -> pad, bond wire -> off-core network -> antenna
 car_hi 440 MHz -> carrier_buffer --+      ^    ^            ^ code[3:0]              soft_cap                      (choke to vpa, series tank, L-match)
 ref 20 MHz ---------------------------------+    |
 data 20 Mb/s ------------------------------------+
```

## Results

Every figure of the last column comes from the clean-clone `.ci/run` of commit f0e54be
(`signoff run` on every configuration in `signoff/`), on the bench fixture with 1 nH bond wires
and 50 fF pads on both core supplies, with the switch array, predriver, soft cap and decap drawn
and extracted with capacitance, and the carrier buffers and tone select as schematics. The column
before it is the clean-clone CI run of commit e8c68c6, with the former NAND-and-inverter
predriver units, the wider carrier buffers and a tone select whose latch enable switched every
carrier cycle, kept for comparison. Every row of the specification is met, and so is the
project's lean power budget. The rows that stand open in `signoff/pending`, so that the whole path
ends in SIGNOFF OPEN, are the project's own: the drain peak with the carrier stopped low and the
gate pulse after a restart, which the narrower carrier buffer took from 25.0 % to 10.8 % at
ss_cold (design notes, NOR units). The list also holds two open items that no row checks: the
drain above 1.8 V at a data edge at ff_cold inside the datasheet's carrier skew window, and the
untraced part of the error budget (datasheet, Operating rules and Error budget).

| Row | Limit | e8c68c6 | f0e54be | Where, f0e54be |
|---|---|---|---|---|
| Output power at code 15 | at least -16 dBm | -10.17 dBm | -10.18 dBm | ss_hot, 440 MHz |
| Drain efficiency at code 15 | at least 50 % | 70.4 % | 70.4 % | ss_hot, 420 MHz |
| Second harmonic at the antenna | at most -30 dBc | -36.4 dBc | -36.4 dBc | ff_cold, 420 MHz |
| Shortest gate pulse at a data edge | at least 40 % | 43.2 % | 43.2 % | ss_hot |
| Same, ten mismatch samples | at least 40 % | 43.1 % | 43.4 % | tt |
| Third-cycle period error after a data edge | at most 2 % | 1.07 % | 1.02 % | tt |
| Bits on the wrong tone, 20 bits of PRBS7 | 0 | 0 | 0 | every corner |
| Total power at code 15 and 20 Mb/s | at most 1.2 mW | 0.772 mW (38.6 pJ/bit) | 0.637 mW (31.9 pJ/bit) | tt |
| Smallest power step, codes 1 to 15 | at least 0 dB | 0.038 dB | 0.039 dB | tt |
| Power span, code 1 to 15 | at least 6 dB | 6.36 dB | 6.40 dB | tt |
| Highest gate voltage at code 0 | at most 0.1 V | 5.8 mV | 20.4 mV | tt |
| Carrier buffer start-up after the supply ramp | at most 1000 ns | 166 ns | 186 ns | ss_hot |
| Bias loop phase margin | at least 45 deg | 84.7 deg | 84.7 deg | ss_hot |
| Model output power against the transistors, code 15 | at most 1 dB | 0.39 dB | 0.39 dB | ff_cold |
| Power-ramp sequencer bench failures, around the model | 0 | 0 | 0 | register transfer |
| Unknown sequencer outputs after reset | 0 | 0 | 0 | register transfer |
| Sequencer route violations, sky130hd | 0 | 0 | 0 | flow |
| Sequencer setup slack, slow and fast, 5 % derate | at least 0 ns | 0.0435 ns | 0.0435 ns | slow |
| Sequencer hold slack, slow and fast, 5 % derate | at least 0 ns | 0.151 ns | 0.151 ns | fast |
| Output power, stretch | at least -13 dBm | -10.17 dBm | -10.18 dBm | ss_hot, 440 MHz |
| Drain efficiency, stretch | at least 70 % | 70.4 % | 70.4 % | ss_hot, 420 MHz |

The start-up figure is the `startup` deck's own late-carrier delay (250 ns after the ramp) less
the ramp, plus the buffers' settling, which is at most 17 ns from the carriers' start. The gate
and drain voltages are measured against the board ground, so they carry the core ground's bounce
on its bond wire, which is most of the code-0 gate voltage. The project adds its own rows:

| Row | Limit | e8c68c6 | f0e54be | Where, f0e54be |
|---|---|---|---|---|
| Select settled before the earlier carrier fall | at least 0.2 ns | 0.76 ns | 0.71 ns | ss_cold |
| Same, ten mismatch samples | at least 0.2 ns | 0.89 ns | 0.86 ns | tt |
| Same, 440 MHz carrier 150 ps early or late | at least 0.2 ns | 0.61 ns | 0.55 ns | ss_cold, 150 ps early |
| Same, tone select alone, 30 mismatch samples | at least 0.2 ns | 0.89 ns | 0.83 ns | tt |
| Gate pulse at a data edge, carrier 150 ps early or late | at least 40 % | 43.2 % | 43.2 % | ss_hot, 150 ps late |
| Gate pulse at a code step, every carrier phase | at least 40 % | 44.0 % | 45.0 % | tt |
| Probed gates not following their own code bit, settled spans of the code sweep | 0 | 0 | 0 | tt |
| Gate pulse at a code step 0.3 to 1.5 ns after the reference edge, both tones | at least 40 % | 43.5 % | 43.6 % | ss_hot, 0.9 ns |
| Same, carriers 0.2 ns after the reference edge, code at 0.3 ns | at least 40 % | 43.5 % | 43.7 % | ss_hot |
| Same, carriers on the reference edge, code at 1.5 ns | at least 40 % | 43.5 % | 43.7 % | ss_hot |
| Carrier cycles at a stray code at the same steps | 0 | 0 | 0 | every corner |
| Sequencer code pins' change after the reference edge | 0.3 to 1.5 ns | 0.475 to 1.457 ns | 0.475 to 1.457 ns | fast, slow |
| Bit weights against 2, 4 and 8 units | at most 2 % | 0.00002 % | 0.00002 % | ss_hot |
| Gate skew between code bits | at most 20 ps | 2.40 ps | 1.25 ps | tt |
| Gate skew of the predriver alone, 30 mismatch samples | at most 20 ps | 15.7 ps | 12.8 ps | tt |
| Peak drain voltage at code 15, steady tone | at most 1.8 V | 1.46 V | 1.45 V | ff_cold, 420 MHz |
| Peak drain voltage after en falls at code 15 | at most 1.8 V | 1.21 V | 1.34 V | ss_hot, 420 MHz |
| Gate voltage once en has fallen at code 15 | at most 0.1 V | 4.8 mV | 4.8 mV | ff_cold, 440 MHz |
| Gate voltage at code 0 with en low, masters set at power-up | at most 0.1 V | 70.5 mV | 70.6 mV | ff_cold |
| Gate voltage through the first carrier cycles after en rises | at most 0.1 V | 9.6 mV | 25.7 mV | ss_hot |
| Gate voltage at code 15 with the carriers absent | at most 0.1 V | 4.6 mV | 3.9 mV | ff_cold |
| Carrier buffer output with no carrier, 30 mismatch samples at tt and ss_cold | at most 0.1 V | 0.78 uV | 1.5 uV | tt |
| Supply ripple at the core's pads, code 15, worse tone | at most 50 mV | 18.0 mV | 9.6 mV | tt |
| Core power from vdd with en low, carriers and reference running | at most 40 uW | 1.86 uW | 2.19 uW | tt |
| Carrier buffers settled after en rises | at most 800 ns | 45.0 ns | 56.5 ns | ss_cold |
| Total power at code 15 and 20 Mb/s, the project's budget | at most 0.65 mW | 0.772 mW, open | 0.637 mW | tt |
| Drain peak, selected carrier stopped high at code 15, en high | at most 1.8 V | 1.51 V | 1.51 V | ff_cold |
| Drain peak, selected carrier stopped low at code 15, en high | at most 1.8 V | 2.76 V, open | 2.75 V, open | ff_cold |
| Gate pulse in the first four periods after a stopped carrier restarts | at least 40 % | 25.0 %, open | 10.8 %, open | ss_cold, stopped high |
| Global efficiency, antenna over all supply power, mean of the tones, stretch | at least 21 % | 16.9 %, missed | 20.3 %, missed | tt |

The core with the carriers and the reference running draws 5.2 uW from the carrier sources
through the coupling capacitors (`fsk`, tt), which the supply figures leave out. With `en` low the
sources drive those capacitors into the buffers' clamped inputs instead, which the standby row
leaves out too (datasheet, Operating rules, Standby). The
sequencer's clock buffer on `ref_clk`, inside the core supply figure, takes 1.3 uW. The gate at
code 0 with `en` low rose to 70.5 mV because the lean head clears eight latches at once when the
run starts, and the ground bond wire carries that current.

Each drawn cell is signed off alone in its own configuration, DRC clean in the kit's KLayout deck
and Magic's full rules, LVS matched, with one row from its block bench at tt, ss_hot and ff_cold.
All four end in SIGNOFF PASS in the same CI run.

| Cell | Row | Limit | Worst | Area |
|---|---|---|---|---|
| `switch_array` | on-resistance at code 15 | at most 50 ohm | 36.0 ohm, ss_hot | 464.6 um2 |
| `predriver` | gate skew at code 15 | at most 20 ps | 0.75 ps, ss_hot | 3851.2 um2 |
| `soft_cap` | capacitance at 430 MHz with its wiring | 60 to 100 fF | 70.3 fF at ff_cold, 87.7 fF at ss_hot | 896.1 um2 |
| `decap` | capacitance at 430 MHz | 25 to 40 pF | 27.7 pF at ff_cold, 34.8 pF at ss_hot | 10110 um2 |

The four planted faults of the whole path are caught by `signoff run signoff/reeftx.toml` in the
same CI run: the bit-2 units of the switch array drawn and netlisted at half width by
`bit_weights` (51.0 to 53.5 % weight error against 2 %), a carrier buffer with an odd number of
inversions by `buffer_rests_low` (output at 1.62 to 1.80 V), the pulse bound cut from the
trunk's gate by `stop_high_drain_peak` (5.02 to 5.50 V), and a sequencer that steps every 15
reference cycles by `logic_bench` (173 failures). The layout fault, a predriver unit tapped from
its neighbour's bit wire, is planted in the predriver's configuration and caught by LVS, and
the switch fault is also caught by `bit_weights` in the switch array's.

The stop guard is in the core. The predriver's pulse bound ends any gate pulse after about
2.2 to 3.5 ns and turns on the soft cap's damping switch, which holds the drain to 1.51 V when
the selected carrier stops high. A carrier that stops low still rings the drain to 2.2 to 2.75 V,
and a carrier that slides down out of lock drives it over 1.8 V below about 365 MHz (carrier
slide notes). Until the synthesizers add their clear on loss of lock, the carriers must never
stop or slide while `active` is high (datasheet, Operating rules).

CI took 1666 s and 158.8 CPU-minutes on this 8-core machine (e8c68c6: 1552 s and 186.9
CPU-minutes; ffdf6d3, the same design: 1409 s and 164.6), still over the 120 CPU-minutes that it
must stay under. The predriver's mismatch samples now have a short deck of their own and six decks
run shorter (design notes, CI time, second pass). A first clean-clone run of the same design
(commit 2be6689, which failed only because the lean budget's pending row was still listed) took
1576 s and 155.9 CPU-minutes while other simulations shared the machine.

The real-number model, its parameters and its agreement with the transistors at each corner are
in the model notes (`doc/model.md`), and the datasheet (`doc/datasheet.md`) carries the results by
corner, the operating rules and the error budget. The recorded sweeps are `make stopped_carrier`,
`make skew_sweep` and `make carrier_slide`, outside CI, with their tables in `doc/`. The
stopped-carrier and skew tables are still those of commit 0786ec3, with the former predriver and
no pulse bound; the `stop` rows above hold the present design's stopped-carrier figures.

## Use

The project needs the `signoff` sign-off command, ngspice 45, xschem, Magic, Icarus Verilog,
Yosys, OpenROAD with its flow scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) and the SKY130 kit
in `$PDK_ROOT` (default `/opt/pdk`, where the Makefile stops with a message if the kit is missing), as the machine image provides them, and Python 3 with pytest. The layout pictures
are rendered with KLayout's Python module, and the model's plot with matplotlib (from PyPI). Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list
in `signoff/pending`, which CI prints.

```
make sim          # make build (netlists and drawn cells), then the whole-path fsk bench at the typical corner
make build        # what every configuration reads: the netlists, and the drawn cells' GDS from their Magic scripts
make plots        # the layout pictures, the edge plot from an edge run at tt, the model's code plot after make model-params
make crossings    # every block bench at the four crossings of the ranges, outside CI
make stopped_carrier skew_sweep carrier_slide   # the recorded sweeps, outside CI, tables into doc/
make model-params # the model's typical parameters, from the model bench at tt
make rtl-test     # the sequencer's Icarus benches around the model
make flow         # the sequencer through the stock OpenROAD flow on sky130hd, with its slack and code arrival
bash .ci/run      # what CI runs: pytest installed, make build, measurement tests, signoff run on every configuration, CPU time
```

`make sim` prints the `fsk` figures and each row that they feed. It exits with signoff's status,
which is non-zero while a row at tt is missed, so make then reports an error after a complete
run; a run that fails prints "runs failed" with its log.
`make test` runs the measurement tests alone, and `signoff sim signoff/reeftx.toml BENCH --corner
tt` runs one bench at one corner and prints its figures.

| Folder | Contents |
|---|---|
| `xschem/` | leaf-cell schematics |
| `layout/` | Magic scripts of the drawn cells |
| `spice/` | `reeftx_core` and the off-core network |
| `benches/` | ngspice decks, one a bench, and their shared fixture |
| `measure/` | the figures computed from the decks' records, with tests in `tests/` |
| `signoff/` | the configurations (the whole path, and each drawn cell alone), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run |
| `sweeps/` | the configuration and deck of the recorded sweeps |
| `model/` | the real-number model, its testbenches, its short transistor deck and its typical parameters |
| `rtl/`, `flow/` | the power-ramp sequencer and its OpenROAD flow configuration |
| `tools/` | plot, crossings, switch-size trade, resistance extraction and deck-timing scripts |
| `doc/` | datasheet, design review, design notes, model notes, crossings, recorded sweeps, power-ramp note, plots |

## Cells

| Cell | Contents | Figures at tt |
|---|---|---|
| `carrier_buffer` | 150 fF MIM coupling, first inverter (0.84/0.5 um) biased by a skewed replica through 190 kohm of res_high_po, 100 to 150 mV below its trip point, three more inverters tapering to a 1.0/0.42 um output stage; while `en` is low an nfet holds the first stage's gate low and a transmission gate opens the bias loop, so the bias draws nothing and the output rests low | duty 51.4 %, delay 242 ps, 27.1 uA |
| `tone_select` | reference buffer, static master-slave DFF on the reference rising edge, latch transparent while both carriers are high, whose enable opens only after a reference edge that changes the select, transmission-gate 2:1 mux, output buffer | select settled 0.61 ns after the reference edge, 0.89 ns before the earlier carrier fall, output duty 51.7 %, 139.4 uW with both buffers |
| `predriver` | a head that retimes the code once a step: four masters written while the gated carrier is high, and four slaves opened in one low half by a slave clock that runs only while a code pin differs from its slave; `car_b` is NAND3 of the carrier, `en` and a pulse bound (an RC timer that ends a gate pulse after about 2.8 ns and raises `damp`), and two inverters drive the inverted trunk; 15 units, each a NOR of the inverted trunk and its inverted bit, grouped 1, 2, 4 and 8 by code bit, one gate net per unit; `en` low stops the trunk and clears the head's latches | gate duty 49.8 %, skew 0.69 ps, 657.5 fJ a 440 MHz cycle at code 15, 390.8 fJ at code 1, bound 2.79 ns |
| `switch_array` | 15 unit nfet_01v8 of W = 2.2 um, L = 0.15 um, each its own device, at a 3.0 um slice pitch, each under its predriver unit | 24.4 ohm at code 15, 366 ohm a unit, 52.7 fF drain |
| `soft_cap` | C1, cap_mim_m3_1 of 5.2 x 5.2 um, and a 22 x 22 um damping MIM switched onto the drain by a 2 um nfet while `en` is low | 78.6 fF, 537 fF with the damping MIM on |
| `decap` | ten stacks of a cap_mim_m3_1 (30 x 24.7 um) under a cap_mim_m3_2 (29.8 x 24.7 um) across the core's rails, fed through one res_generic_m1 (2 x 140.8 um) that damps its resonance with the bond wires to a Q near 1 | 31.2 pF and 8.9 ohm at 430 MHz, 637 MHz with 2 nH |

The leaf cells are xschem schematics in `xschem/`, and the switch array, predriver, soft cap and
decap are drawn by the scripts in `layout/`. The figures come from the block benches at tt,
extracted with capacitance for the drawn cells: `switch_block`, `driver_block` and `decap_block`
from the clean-clone `.ci/run` of commit f0e54be (in the whole path's, the predriver's and the
decap's configurations), `buffer_block` and `select_block` from `signoff sim signoff/reeftx.toml
BENCH --corner tt --samples 0` at the same commit, and `cap_block` from the same command at commit
6912ac7 (the soft cap has not changed since). The top level
`reeftx_core` and the off-core network (drain pad and bond wire, RF choke, series tank and L-match,
inductor Q of 40) are SPICE in `spice/`, and the bench fixture adds the bond wires and pads of the
core's supplies.

| Drawn cell | Size | Area |
|---|---|---|
| `switch_array` | 15 units and two dummies at 3.0 um | 464.6 um2 |
| `predriver` | 15 unit slices at 3.0 um under a two-strip head | 3851.2 um2 |
| `soft_cap` | C1 and the damping MIM with its switch | 896.1 um2 |
| `decap` | two columns of five stacked MIMs, the damping resistor under the middle channel | 10110 um2 |

## Ports of reeftx_core

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V core supply and ground |
| `ref` | input | 20 MHz reference, CMOS |
| `car_lo`, `car_hi` | input | 420 and 440 MHz square carriers, 0.8 V p-p at any DC level with 100 ps edges through 1 kohm as in the benches, AC-coupled on chip; a sine of the same swing has failed the output rows (datasheet, Operating rules, Carrier waveform) |
| `data` | input | NRZ data, sampled on the reference rising edge, high selects 440 MHz |
| `code0` to `code3` | input | power code, from a register clocked by `ref_clk` |
| `en` | input | enable, from the sequencer's `active`; low stops the predriver's carrier trunk and clears its latches, switches the soft cap's damping MIM onto the drain and turns the carrier buffers' bias off |
| `ref_clk` | output | buffered reference for the power-ramp sequencer |
| `drain` | analog | switch drain, to the off-core network; the drain rail `vpa` (0.35 V) reaches it through the choke |
