export DESIGN_NAME = power_ramp
export DESIGN_NICKNAME = power_ramp
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/power_ramp.sv
# The code pins' register stays a module of its own, or synthesis merges it with the state.
export SYNTH_HIERARCHICAL = 1
export SYNTH_KEEP_MODULES = power_ramp_code_register
export SDC_FILE = $(PROJECT_ROOT)/flow/power_ramp.sdc

# CORNERS
# The flow repairs both corners at once: ss at 1.60 V and 100 C, ff at 1.95 V and -40 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# A fixed die, 60 um square, for about 50 cells (602 um2 after synthesis).
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# MARGINS
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# PORTS
# The code outputs are left unbuffered, since an output buffer adds about 0.2 ns at the slow
# corner to an arrival that must stay inside the window of the code-step bench.
export BUFFER_PORTS_ARGS = -inputs

# CLOCK TREE
# The stock tree builder puts a leaf level under its root buffer even for nine registers. The
# post-CTS step takes it out, so that the root buffer drives every register, and repairs timing.
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/one_level_clock.tcl
