SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlists sim check signoff lock clean

netlists: $(NETLISTS)

# xschem can exit without a netlist when its user folder is missing, so make it first
# A parent netlist holds its children, so every netlist follows every schematic
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "Error: no .subckt $* in $@"; exit 1; }

sim: netlists
	signoff sim signoff/clock_receiver.toml receiver --corner typical

check: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/clock_receiver.toml

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
