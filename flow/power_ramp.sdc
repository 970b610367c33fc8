current_design power_ramp

set period 50.0

# CLOCKS
# ref_clk comes out of reeftx_core, delayed from the reference edge at the core's ref pin. Its
# source latency holds that delay, so every arrival below counts from the reference edge.
# ref_clk_delay_ps of the select_block bench, ref pin to ref_clk at half supply with the clock
# tree's root buffer (clkbuf_8) as load, from signoff sim signoff/reeftx.toml select_block
# --corner ss_cold,ss_hot,ff_cold --samples 2 (two mismatch samples each): ss_hot 244.5 and
# 245.6 ps, ss_cold 247.9 and 248.4, ff_cold 134.6 and 135.5. The pin lags the bench's ref source
# by under 1 ps. The late value is ss_cold's 248.4 ps plus 5 %, the early value ff_cold's 134.6
# ps less 5 %.
create_clock -name ref_clk -period $period [get_ports clk]
set_clock_latency -source -early 0.128 [get_clocks ref_clk]
set_clock_latency -source -late 0.261 [get_clocks ref_clk]

# reference edge at the core, for the code window
create_clock -name reference -period $period

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The core's ref_clk driver is in the latency above, so the clock port takes its edge alone:
# ref_clk_rise_ps (20 to 80 %) of the same runs, ss_cold's 80.5 ps plus 5 % and ff_cold's 52.3 ps
# less 5 %.
set_input_transition -max 0.085 [get_ports clk]
set_input_transition -min 0.050 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n enable target[*]}]
set_load 0.01 [all_outputs]

# enable, target and the reset release come from registers on ref_clk in the SoC
set_input_delay -clock ref_clk -max 25.0 [get_ports {rst_n enable target[*]}]
set_input_delay -clock ref_clk -min 0.0 [get_ports {rst_n enable target[*]}]

# The codestep bench covers code arrivals from 0.3 to 1.5 ns after the reference edge, clear of
# the predriver masters' closing at 1.7 to 2.0 ns. An arrival outside that window fails setup
# (late) or hold (early) against the reference clock.
set_output_delay -clock reference -max [expr {$period - 1.5}] [get_ports {code[*]}]
set_output_delay -clock reference -min -0.3 [get_ports {code[*]}]

# active within 10 ns of the reference edge
set_output_delay -clock reference -max [expr {$period - 10.0}] [get_ports active]
set_output_delay -clock reference -min 0.0 [get_ports active]
