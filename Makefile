# reeftx build, simulation and checks

CELLS := carrier_buffer tone_select predriver switch_array soft_cap
NETLIST_DIR := build/netlist
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
SIGNOFF_CONFIG := signoff/reeftx.toml
PYTHON ?= python3

.PHONY: all netlists sim check test signoff clean

all: netlists

netlists: $(CELLS:%=$(NETLIST_DIR)/%.spice)

# xschem exits 0 on some failures, so the netlist is checked for its subcircuit line too.
$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST_DIR) -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "error: $@ has no subcircuit $*" >&2; rm -f $@; exit 1; }

sim: netlists
	signoff sim $(SIGNOFF_CONFIG) fsk --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(SIGNOFF_CONFIG)

check: netlists test signoff

clean:
	rm -rf build
