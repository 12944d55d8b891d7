SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlists sim check signoff lock clean layout layout-png

netlists: $(NETLISTS)

# xschem can exit without a netlist when its user folder is missing, so make it first
# A parent netlist holds its children, so every netlist follows every schematic
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "Error: no .subckt $* in $@"; exit 1; }

# The core is drawn by one KLayout script from the kit's PCells
layout:
	@mkdir -p build/gds
	klayout -zz -r layout/receiver_core.py

# doc/receiver_core_layout.png is made here, from build/gds/receiver_core.gds
layout-png: layout
	klayout -zz -r layout/receiver_core_png.py

sim: netlists
	signoff sim signoff/clock_receiver.toml receiver --corner typical

check: netlists layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/clock_receiver.toml
	signoff run signoff/receiver_core.toml

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
