# Power-ramp sequencer

This note holds the rules that the sequencer (`rtl/power_ramp.sv`) follows, which its bench
(`benches/power_ramp_tb.sv`) checks and the SoC integration relies on.

The sequencer is synthesisable SystemVerilog on the kit's high-density cells, clocked by
`ref_clk` from `reeftx_core`. On enable it steps `code` from 0 up to its target, one step every 16
reference cycles, and on disable it steps back down to 0 at the same rate. The code changes just
after a reference rising edge, which the predriver's clock-gating latches then hold off until the
next carrier rising edge. The flow holds the code pins' change between 0.3 and 1.5 ns after the
reference edge at the core, clear of the predriver masters' closing at 1.7 to 2.0 ns (design
notes, Code arrival window).

| Port | Direction | Description |
|---|---|---|
| `clk` | input | `ref_clk`, 20 MHz |
| `rst_n` | input | asynchronous reset, code 0 |
| `enable` | input | ramp up while asserted, down while deasserted |
| `target[3:0]` | input | code to ramp up to |
| `code[3:0]` | output | to `code0` to `code3` of `reeftx_core` |
| `active` | output | high from enable until one reference period after the code reaches 0, low in reset; drives `en` of `reeftx_core` |

## Enable of the core

`active` drives the core's `en` input and must reset low. While `en` is low the predriver's master
latches are cleared at once, so the unit latches take code 0 at the next low half of the carrier
and a running gate pulse ends normally. The unit latches are also cleared through an RC delay of
about 3 ns, which holds the gates low when the carrier is absent or has stopped high. The soft cap's
damping capacitor is switched onto the drain while `en` is low, because the choke and tank energy
would otherwise ring the drain to about 2.2 V once switching stops.

In normal operation `en` falls one reference period after the code has reached 0, so the clear
changes nothing. A reset in the middle of a transmission at code 15 lowers `en` at once, and the
`clear` bench holds the drain peak at 1.8 V or less for that case at every corner.

## Handover to the SoC

A carrier that stops while the switch gates are high leaves the switch on, and the choke current
then drives the drain far above 1.8 V at release. The ramp-down from code 15 takes
15 x 16 x 50 ns = 12 us, and less from a lower code or a ramp that had not finished. The SoC must
therefore keep the reference and both synthesizers running while `active` is high, and may stop
them only once it has fallen. It must also enable the sequencer only after both synthesizers have
locked.
