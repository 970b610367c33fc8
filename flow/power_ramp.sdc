current_design power_ramp

set period 50.0

# CLOCKS
# ref_clk comes out of reeftx_core, delayed from the reference edge at the core's ref pin. Its
# source latency holds that delay, so every arrival below counts from the reference edge.
# ref_clk_delay_ps of the select_block bench, ref pin to ref_clk at half supply, from
# signoff sim signoff/reeftx.toml select_block --corner tt,ss_hot,ss_cold,ff_cold --samples 2
# (two mismatch samples each): tt 172.4 and 173.1 ps, ss_hot 235.5 and 236.4, ss_cold 238.6
# and 238.8, ff_cold 128.7 and 129.2. The pin lags the bench's ref source by under 1 ps.
# The late value is ss_cold's 238.8 ps plus 5 %, the early value ff_cold's 128.7 ps less 5 %.
create_clock -name ref_clk -period $period [get_ports clk]
set_clock_latency -source -early 0.122 [get_clocks ref_clk]
set_clock_latency -source -late 0.251 [get_clocks ref_clk]

# reference edge at the core, for the code window
create_clock -name reference -period $period

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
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
