# Real-number model

`model/reeftx_model.sv` models `reeftx_core` with its off-core network at one corner. Its
parameters come from the block benches at the same corner, and the `model` bench
(`measure/model.py`) compares its output power at code 15 with a transistor run of the whole core
on both tones.

## Equations

The switch is a conductance `g = sum over set bits of 1 / R_bitN`, on for the gate duty `D` of each
carrier period and open for the rest. The drain node holds `C = C_switch + C_soft + C_pad`, and
the network at the fundamental is the impedance `Z_d(f)` seen from the drain through the bond wire,
with the choke (lossy, 1 ohm to the rail) in parallel with the series tank and the L-match into
50 ohm. Over one period

    C dv/dt = I_dc - i_net(t) - g(t) v,      i_net = Re(I1 exp(jwt)),  I1 = a + jb

and `v` is linear in `v(0)`, `I_dc`, `a` and `b`. The model integrates one period for each of the
four alone (1000 steps, exact for a constant source within a step), then solves four linear
equations:

| Condition | Equation |
|---|---|
| periodic drain | `v(T) = v(0)` |
| choke DC balance | `mean(v) = vpa - 2 ohm * I_dc` |
| network at the fundamental, real and imaginary | `V1 / Z_d(f) = I1`, with `V1 = 2/T * integral of v exp(-jwt)` |

Harmonic currents through the network are neglected, since the tank blocks them and the choke's
reactance grows with the order. The antenna power follows from `V1` down the ladder, and the rail
power is `vpa * I_dc`. The drain efficiency is their ratio.

A code or tone change is applied at the selected carrier's next rise, as the predriver's latches
apply it. The antenna amplitude then moves toward its new steady value with the loaded tank's time
constant, `2 Q / w` = 3.70 ns for Q = 5 at 430 MHz. The core's energy adds, each carrier cycle,
the carrier path's power (both buffers and the select) and the predriver's energy, which runs
from its value with `en` low to its value at code 15 in proportion to the units on.

## Parameters

| Parameter | Source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `R_BIT0` (one unit), ohm | `switch_block` | 366.4 | 540.7 | 395.4 | 261.1 |
| `R_BIT3` (eight units), ohm | `switch_block` | 45.80 | 67.59 | 49.43 | 32.64 |
| `C_SWITCH`, fF | `switch_block` | 58.6 | 61.6 | 60.9 | 55.5 |
| `C_SOFT`, fF | `cap_block` | 78.6 | 87.7 | 87.6 | 70.3 |
| `GATE_DUTY`, % | `driver_block` | 49.7 | 49.4 | 47.6 | 49.8 |
| `E_DRIVER_CODE15`, fJ a cycle | `driver_block` | 1104 | 918 | 986 | 1355 |
| `E_DRIVER_IDLE`, fJ a cycle | `driver_block` | 514 | 420 | 409 | 574 |
| `P_CARRIER_PATH`, uW | `select_block` | 145.9 | 116.8 | 111.8 | 207.2 |
| `REF_CLK_DELAY`, ps | `select_block` | 172 | 236 | 238 | 129 |

`R_BIT1` and `R_BIT2` are a half and a quarter of `R_BIT0` within 0.01 % at every corner. The
block decks run with the drawn cells extracted, as in the sign-off. The typical set is committed in
`model/typical/reeftx_params.svh` (`make model-params`) for the sequencer's bench.

## Agreement

The transistor run is the model bench's own code-15 deck (`model/steady.sp`): 50 ns of settle,
then 10 whole antenna cycles. On the `pa` deck at tt (one 100 ns run of each tone), the antenna
power over 10 cycles moved by under 0.003 dB from 30 ns on, and the rail power by 0.3 % between
50 and 70 ns, so the short deck's efficiency reads at most about 0.3 points high.

Figures from the `model` bench in the clean-clone `.ci/run` of commit e8c68c6 (the row
`model_agreement`, 0.387 dB at worst), on the bond-wire fixture with the switch array, retimed
predriver, soft cap and decap extracted. The CI run of commit 53fc0eb, on an ideal ground with the
former predriver, gave 0.408 dB at worst.

| Corner | Model, 420 / 440 MHz, dBm | Transistors, dBm | Model efficiency, % | Transistor efficiency, % | Error, dB |
|---|---|---|---|---|---|
| tt | -8.69 / -9.67 | -8.35 / -9.36 | 73.4 / 75.0 | 73.5 / 75.2 | 0.34 |
| ss_hot | -9.55 / -10.47 | -9.22 / -10.15 | 70.6 / 72.5 | 70.5 / 72.4 | 0.33 |
| ss_cold | -9.29 / -10.27 | -8.97 / -9.97 | 73.0 / 74.6 | 73.0 / 74.6 | 0.32 |
| ff_cold | -7.98 / -8.98 | -7.59 / -8.64 | 75.2 / 76.5 | 75.4 / 76.6 | 0.39 |

The model reads 0.3 to 0.4 dB low on both tones at every corner, with the efficiency within
0.3 points. The offset has not been traced. The harmonic currents that the model leaves out and
the finite gate edges, which it takes as a step, are the likely parts. The limit is 1 dB.

The model's code sweep at tt (`make plots`, `tools/plot_model.py`, with the typical parameters
that `make model-params` wrote at commit b1cc938) gives a span of 6.5 dB at 420 MHz and 5.6 dB at
440 MHz from code 1 to code 15. The transistor `codes` bench, which toggles the data, gave 6.36 dB
in the CI run of commit e8c68c6.
