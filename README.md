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

Every figure of the extracted column comes from the clean-clone `.ci/run` of commit 53fc0eb (`signoff run` on
every configuration in `signoff/`, 2002 s), with the switch array, predriver and soft cap drawn and
extracted with capacitance, and the carrier buffers and tone select as schematics. The first-cut
column is the CI run of commit fd9879a, on the schematics with wire estimates and a unit switch of
1.3 um, and is kept for comparison. Every configuration ends in SIGNOFF PASS, every row is met,
all four planted faults are caught, and `signoff/pending` is empty.

| Row | Limit | First cut, schematic | Extracted | Where, extracted |
|---|---|---|---|---|
| Output power at code 15 | at least -16 dBm | -11.07 dBm | -10.22 dBm | ss_hot, 440 MHz |
| Drain efficiency at code 15 | at least 50 % | 62.9 % | 70.4 % | ss_hot, 420 MHz |
| Second harmonic at the antenna | at most -30 dBc | -36.6 dBc | -36.6 dBc | ff_cold, 420 MHz |
| Shortest gate pulse at a data edge | at least 40 % | 46.0 % | 45.1 % | ss_hot |
| Same, ten mismatch samples | at least 40 % | 45.5 % | 45.1 % | tt |
| Third-cycle period error after a data edge | at most 2 % | 0.99 % | 1.03 % | ss_hot |
| Bits on the wrong tone, 20 bits of PRBS7 | 0 | 0 | 0 | every corner |
| Total power at code 15 and 20 Mb/s | at most 1.2 mW | 0.489 mW (24.5 pJ/bit) | 0.834 mW (41.7 pJ/bit) | tt |
| Smallest power step, codes 1 to 15 | at least 0 dB | 0.004 dB | 0.038 dB | tt |
| Power span, code 1 to 15 | at least 6 dB | 11.1 dB | 6.35 dB | tt |
| Highest gate voltage at code 0 | at most 0.1 V | 0.8 mV | 1.4 mV | tt |
| Carrier buffer start-up after the supply ramp | at most 1000 ns | 419 ns | 419 ns (18 ns after the carriers start) | ss_hot |
| Bias loop phase margin | at least 45 deg | 87.4 deg | 87.4 deg | ss_hot |
| Model output power against the transistors, code 15 | at most 1 dB | | 0.41 dB | ff_cold |
| Power-ramp sequencer bench failures, around the model | 0 | | 0 | register transfer |
| Unknown sequencer outputs after reset | 0 | | 0 | register transfer |
| Sequencer route violations, sky130hd | 0 | | 0 | flow |
| Sequencer setup slack, slow and fast, 5 % derate | at least 0 ns | | 0.0435 ns | slow |
| Sequencer hold slack, slow and fast, 5 % derate | at least 0 ns | | 0.151 ns | fast |
| Output power, stretch | at least -13 dBm | -11.07 dBm | -10.22 dBm | ss_hot, 440 MHz |
| Drain efficiency, stretch | at least 70 % | 62.9 %, missed | 70.4 % | ss_hot, 420 MHz |

The first cut's smallest power step was measurement error; the new sweep agreed with steady runs
within 0.006 dB on commit 64bbd5b (design notes). The unit switch grew from 1.3 to 2.2 um for the efficiency,
which costs code span. The total power rose by 0.34 mW, most of it in the extracted predriver: its
wiring, and the wider carrier buffer and unit devices that keep its gate edges together under
mismatch and its latches in time at slow corners (design notes).

The project adds its own rows:

| Row | Limit | First cut, schematic | Extracted | Where, extracted |
|---|---|---|---|---|
| Select settled before the earlier carrier fall | at least 0.2 ns | 0.78 ns | 0.78 ns | ss_cold |
| Same, ten mismatch samples | at least 0.2 ns | 0.92 ns | 0.92 ns | tt |
| Same, 440 MHz carrier 150 ps early or late | at least 0.2 ns | 0.62 ns | 0.62 ns | ss_cold, 150 ps early |
| Same, tone select alone, 30 mismatch samples | at least 0.2 ns | | 0.91 ns | tt |
| Gate pulse at a data edge, carrier 150 ps early or late | at least 40 % | 42.8 % | 43.3 % | ss_cold, 150 ps early |
| Gate pulse at a code step, every carrier phase | at least 40 % | 46.4 % | 45.7 % | tt |
| Gate pulse at a code step 0.3 to 1.5 ns after the reference edge, both tones | at least 40 % | 45.9 % (0.3 to 0.9 ns) | 45.3 % | ss_hot, 0.3 ns |
| Carrier cycles at a stray code at the same steps | 0 | | 0 | every corner |
| Sequencer code pins' change after the reference edge | 0.3 to 1.5 ns | | 0.475 to 1.457 ns | fast, slow |
| Bit weights against 2, 4 and 8 units | at most 2 % | | 0.00002 % | ss_hot |
| Gate skew between code bits | at most 20 ps | 7.1 ps | 0.34 ps | tt |
| Gate skew of the predriver alone, 30 mismatch samples | at most 20 ps | | 18.7 ps | tt |
| Peak drain voltage at code 15 | at most 1.8 V | 1.36 V | 1.42 V | ff_cold, 420 MHz |
| Peak drain voltage after en falls at code 15 | at most 1.8 V | | 1.36 V | ff_cold, 420 MHz |
| Gate voltage once en has fallen at code 15 | at most 0.1 V | | 1.6 mV | ff_cold, 420 MHz |
| Gate voltage at code 0 with en low, masters set at power-up | at most 0.1 V | | 1.4 mV | ff_cold |
| Gate voltage through the first carrier cycles after en rises | at most 0.1 V | | 1.4 mV | ff_cold |
| Gate voltage at code 15 with the carriers absent | at most 0.1 V | 0.04 mV | 0.05 mV | ss_hot |
| Carrier buffer output with no carrier, 30 mismatch samples at tt and ss_cold | at most 0.1 V | | 0.78 uV | tt |

Each drawn cell is signed off alone in its own configuration, DRC clean in the kit's KLayout deck
and Magic's full rules, LVS matched, with one row from its block bench at tt, ss_hot and ff_cold.
All three end in SIGNOFF PASS in the same CI run.

| Cell | Row | Limit | Worst | Area |
|---|---|---|---|---|
| `switch_array` | on-resistance at code 15 | at most 50 ohm | 36.0 ohm, ss_hot | 690.6 um2 |
| `predriver` | gate skew at code 15 | at most 20 ps | 0.44 ps, ss_hot | 2766.3 um2 |
| `soft_cap` | capacitance at 430 MHz with its wiring | 60 to 100 fF | 70.3 fF at ff_cold, 87.7 fF at ss_hot | 896.1 um2 |

The four planted faults are caught by `signoff run signoff/reeftx.toml` in the same CI run: the
bit-2 units of the switch array drawn and netlisted at half width by `bit_weights` (51.0 to 53.5 %
weight error against 2 %), a carrier buffer with an odd number of inversions by
`buffer_rests_low` (output at 1.62 to 1.80 V), a predriver unit tapped from its neighbour's code
trunk by `code_step_stray` (31 to 33 stray cycles), and a sequencer that steps every 15 reference
cycles by `logic_bench` (173 failures). The layout fault is also caught by LVS in the predriver's
configuration, and the switch fault by `bit_weights` in the switch array's.

The real-number model, its parameters and its agreement with the transistors at each corner are
in the model notes (`doc/model.md`), and the datasheet (`doc/datasheet.md`) carries the results by
corner, the operating rules from the recorded sweeps and the error budget. The recorded sweeps are
`make stopped_carrier` and `make skew_sweep`, outside CI, with their tables in `doc/`.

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
make stopped_carrier skew_sweep   # the recorded sweeps, outside CI, tables into doc/
make model-params # the model's typical parameters, from the model bench at tt
make rtl-test     # the sequencer's Icarus benches around the model
make flow         # the sequencer through the stock OpenROAD flow on sky130hd, with its slack and code arrival
bash .ci/run      # what CI runs: pytest installed, make build, measurement tests, signoff run on every configuration, CPU time
```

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
| `carrier_buffer` | 150 fF MIM coupling, first inverter biased by a skewed replica through 190 kohm of res_high_po, 100 to 150 mV below its trip point, three more inverters | duty 51.5 %, delay 192 ps, 32.4 uA, bias 133 mV below the trip point |
| `tone_select` | reference buffer, static master-slave DFF on the reference rising edge, latch transparent while both carriers are high, transmission-gate 2:1 mux, output buffer | select settled 0.51 ns after the reference edge, 0.93 ns before the earlier carrier fall, output duty 51.7 % |
| `predriver` | shared carrier buffer, a master latch per code bit open while the carrier is high, 15 identical unit chains (clock-gating latch open while the carrier is low, NAND2, output inverter) grouped 1, 2, 4 and 8 by code bit, one gate net per unit, and the `en` clear (masters at once, units through a 3 ns RC delay) | gate duty 49.6 %, skew 0.15 ps, 1104 fJ a 440 MHz cycle |
| `switch_array` | 15 unit nfet_01v8 of W = 2.2 um, L = 0.15 um, each its own device, at a 4.6 um slice pitch | 24.4 ohm at code 15, 366 ohm a unit, 58.6 fF drain |
| `soft_cap` | C1, cap_mim_m3_1 of 5.2 x 5.2 um, and a 22 x 22 um damping MIM switched onto the drain by a 2 um nfet while `en` is low | 78.6 fF, 537 fF with the damping MIM on |

The leaf cells are xschem schematics in `xschem/`, and the switch array, predriver and soft cap
are drawn by the scripts in `layout/`. The figures come from the block benches at tt
(`signoff sim signoff/reeftx.toml BENCH --corner tt --samples 0` at commit 46f7f36 for
`buffer_block`, `buffer_idle`, `select_block`, `switch_block` and `cap_block`, and the clean-clone `.ci/run` of
commit 2ea8335, `signoff run signoff/predriver.toml`, for `driver_block`), extracted with
capacitance for the drawn cells. The top level `reeftx_core` and the off-core network (pad, bond
wire, RF choke, series tank and L-match, inductor Q of 40) are SPICE in `spice/`.

| Drawn cell | Size | Area |
|---|---|---|
| `switch_array` | 15 units and two dummies at 4.6 um | 690.6 um2 |
| `predriver` | 17 slice positions at 4.6 um, head above the centre | 2766.3 um2 |
| `soft_cap` | C1 and the damping MIM with its switch | 896.1 um2 |

## Ports of reeftx_core

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V core supply and ground |
| `ref` | input | 20 MHz reference, CMOS |
| `car_lo`, `car_hi` | input | 420 and 440 MHz carriers, 0.8 V p-p at any DC level, AC-coupled on chip |
| `data` | input | NRZ data, sampled on the reference rising edge, high selects 440 MHz |
| `code0` to `code3` | input | power code, from a register clocked by `ref_clk` |
| `en` | input | enable, from the sequencer's `active`; low clears every predriver latch and switches the soft cap's damping MIM onto the drain |
| `ref_clk` | output | buffered reference for the power-ramp sequencer |
| `drain` | analog | switch drain, to the off-core network; the drain rail `vpa` (0.35 V) reaches it through the choke |
