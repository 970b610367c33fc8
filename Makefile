# reeftx build, simulation and checks

CELLS := carrier_buffer tone_select predriver switch_array soft_cap
DRAWN := switch_array predriver soft_cap
LAYOUT_DIR := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLIST_DIR := build/netlist
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
SIGNOFF_CONFIG := signoff/reeftx.toml
PYTHON ?= python3

.PHONY: all netlists layout plots sim check test signoff crossings clean

all: netlists layout

netlists: $(CELLS:%=$(NETLIST_DIR)/%.spice)

# xschem exits 0 on some failures, so the netlist is checked for its subcircuit line too.
$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST_DIR) -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "error: $@ has no subcircuit $*" >&2; rm -f $@; exit 1; }

# Each script runs in an empty folder of its own, since Magic reads a .mag left there by an
# earlier run. The script writes CELL.gds into that folder.
layout: $(DRAWN:%=$(LAYOUT_DIR)/%.gds)

$(LAYOUT_DIR)/%.gds: layout/%.tcl xschem/%.sch
	@rm -rf $(LAYOUT_DIR)/$* && mkdir -p $(LAYOUT_DIR)/$*
	cd $(LAYOUT_DIR)/$* && $(MAGIC) $(CURDIR)/$< > magic.log 2>&1 || { tail -20 magic.log >&2; exit 1; }
	@test -s $(LAYOUT_DIR)/$*/$*.gds || { echo "error: layout/$*.tcl wrote no $*.gds" >&2; tail -20 $(LAYOUT_DIR)/$*/magic.log >&2; exit 1; }
	cp $(LAYOUT_DIR)/$*/$*.gds $@

$(LAYOUT_DIR)/predriver.gds: xschem/predriver_unit.sch

# committed layout pictures, rendered from the built GDS
plots: $(DRAWN:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: $(LAYOUT_DIR)/%.gds tools/plot_layout.py
	$(PYTHON) tools/plot_layout.py $< $@

sim: netlists
	signoff sim $(SIGNOFF_CONFIG) fsk --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run $(SIGNOFF_CONFIG)

# every block bench at the four crossing corners, outputs in build/crossings/
crossings: netlists layout
	tools/crossings.sh

check: netlists layout test signoff

clean:
	rm -rf build
