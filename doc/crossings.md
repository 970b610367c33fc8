# Crossings of the ranges

The locked corners move process, supply, temperature and the passives together. Every
block bench ran once at four corners that take them apart, outside CI, with `make crossings`
(configuration `crossings/reeftx_crossings.toml`, vpa at 0.35 V, the switch array, predriver and
soft cap extracted with capacitance). Every figure below is from that run at commit 8adef1a, except the second predriver table, and
all 24 runs completed.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -20 C | typical |
| fast_hot | ff | 1.62 V | 85 C | typical |
| ff_rc_high | ff | 1.8 V | 27 C | high |
| ss_rc_low | ss | 1.8 V | 27 C | low |

## Carrier buffer

| Corner | Duty (%) | Delay (ps) | Supply (uA) | Resting output (V) | Bias below trip point (mV) |
|---|---|---|---|---|---|
| slow_cold | 51.40 | 304.0 | 27.4 | 2.7e-9 | 102.6 |
| fast_hot | 50.95 | 193.4 | 32.7 | 6.2e-5 | 158.7 |
| ff_rc_high | 50.98 | 174.5 | 38.2 | 5.6e-6 | 153.4 |
| ss_rc_low | 51.98 | 218.7 | 29.9 | 3.6e-8 | 118.7 |

The bias offset leaves the designed 100 to 150 mV at fast_hot and ff_rc_high, where it grows to
159 and 153 mV. A larger offset only pushes the resting output further towards ground, and the
duty stays within 2 % of 50 %, so nothing was changed. The smallest offset is at slow and cold
(102.6 mV), which is why the 30-sample mismatch row of the resting output also runs at ss_cold.

## Tone select

| Corner | Select margin (ns) | Select delay (ns) | car_sel duty (%) |
|---|---|---|---|
| slow_cold | 0.780 | 0.764 | 50.95 |
| fast_hot | 0.918 | 0.509 | 51.07 |
| ff_rc_high | 0.960 | 0.444 | 51.08 |
| ss_rc_low | 0.878 | 0.603 | 52.17 |

## Predriver

| Corner | Gate duty (%) | Gate skew (ps) | Energy (fJ a cycle) | Clear to gates low (ps) |
|---|---|---|---|---|
| slow_cold | 41.4 | 0.31 | 673 | 1434 |
| fast_hot | 48.3 | 0.13 | 730 | 1207 |
| ff_rc_high | 48.1 | 0.22 | 911 | 1136 |
| ss_rc_low | 48.4 | 0.18 | 850 | 1316 |

Slow and cold is the predriver's weak corner. The gate rise is slowest there, so the gate is high
for only 41.4 % of a period at 440 MHz. A run of the same bench at slow_cold with the unit's output pfet at 0.64 um gave 40.0 %
(`signoff sim crossings/reeftx_crossings.toml driver_block --corner slow_cold`, commit c283572
with the bench's window fixed), and the pfet was widened to 1.0 um. The narrowest gate pulse at a data edge is held at 40 % or more by
the `gate_pulse` row at ss_cold, which is the same process, supply and temperature with slow
passives.

The predriver was resized after this run (wider carrier buffer and clock inverter, NAND and
output nfet above minimum; see the design notes). Its four runs were repeated on commit b821e04
(`signoff sim crossings/reeftx_crossings.toml driver_block --corner CORNER`); the other benches do
not contain it and were not rerun.

| Corner | Gate duty (%) | Gate skew (ps) | Energy (fJ a cycle) | Clear to gates low (ps) |
|---|---|---|---|---|
| slow_cold | 47.6 | 0.39 | 897 | 1229 |
| fast_hot | 49.8 | 0.17 | 918 | 1096 |
| ff_rc_high | 49.9 | 0.13 | 1125 | 1042 |
| ss_rc_low | 49.4 | 0.18 | 1096 | 1141 |

The slow, cold gate duty rose from 41.4 to 47.6 %, at 23 to 33 % more energy a cycle.

The first crossings run also showed that the `driver_block` window could open on a falling gate
edge at slow corners, where the gate lags the carrier by more than 0.6 ns, and 60 measurements
failed at ss_rc_low. The window now opens 0.2 ns after a carrier rise, and the gates are held low
from two carrier periods after `en` falls, because at slow corners one more full pulse can follow
the clear.

## Switch array and soft cap

| Corner | R_on code 15 (ohm) | Unit R_on (ohm) | Drain capacitance (fF) | Soft cap (fF) |
|---|---|---|---|---|
| slow_cold | 26.4 | 395 | 60.7 | 78.7 |
| fast_hot | 28.5 | 428 | 56.1 | 78.6 |
| ff_rc_high | 21.9 | 328 | 55.9 | 87.4 |
| ss_rc_low | 27.2 | 409 | 61.0 | 70.7 |
