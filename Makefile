SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export FLOW_HOME ?= /opt/orfs/flow

# a finished run of signoff/clock_receiver.toml, for plots and model sweeps
RUN ?= build/signoff/clock_receiver

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlists sim check signoff lock clean crossings layout layout-png model-sweeps flow lock-detector plots

netlists: $(NETLISTS)

# xschem can exit without a netlist when its user folder is missing, so make it first
# A parent netlist holds its children, so every netlist follows every schematic
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "Error: no .subckt $* in $@"; exit 1; }

# The core is drawn by one KLayout script from the kit's PCells. The PCell library writes its
# preprocessed modules under a fixed name in the temporary folder, so each tree gets its own folder
# and builds of two copies at once (signoff's faults) do not delete each other's files.
layout:
	@mkdir -p build/gds build/tmp
	TMPDIR=$(CURDIR)/build/tmp klayout -zz -r layout/receiver_core.py

# doc/receiver_core_layout.png is made here, from build/gds/receiver_core.gds
layout-png: layout
	klayout -zz -r layout/receiver_core_png.py

# signoff sim exits non-zero when a row is missed, which it marks in what it prints. make sim fails only
# when a run did not finish or its measurement printed no figures.
SIM_DIR := build/sim

sim: netlists layout
	-signoff sim signoff/clock_receiver.toml receiver --corner typical --samples 0 --out $(SIM_DIR)
	@runs=$$(find $(SIM_DIR)/spec/receiver -mindepth 1 -maxdepth 1 -type d 2>/dev/null); \
	[ -n "$$runs" ] || { echo "Error: no receiver run under $(SIM_DIR)"; exit 1; }; \
	for run in $$runs; do \
	    grep -q '^slips = ' $$run/post.log 2>/dev/null || { echo "Error: $$run printed no figures"; exit 1; }; \
	done; \
	echo "make sim: every receiver run finished and was measured; rows marked missed above are not met"

check: netlists layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/clock_receiver.toml
	signoff run signoff/receiver_core.toml

# LOCK DETECTOR
# The Icarus benches around the model, and the OpenROAD flow with timing at the slow and fast corners
lock-detector:
	bash benches/lock_detector.sh

flow:
	bash flow/lock_detector.sh

# DATASHEET PLOTS
# doc/*.png from a finished run of signoff/clock_receiver.toml, all but the layout (make layout-png)
plots:
	$(PYTHON) analysis/datasheet_plots.py $(RUN) --output doc

# MODEL SWEEPS
# Lock against frequency and photocurrent, and acquisition from any tune start, on the model
# fitted in a finished run of signoff/clock_receiver.toml. About 5 minutes.
model-sweeps:
	$(PYTHON) analysis/model_sweeps.py $(RUN) --output doc/model_sweeps.md

# CROSSINGS

CROSSING_CONFIG := crossings/clock_receiver_crossings.toml
CROSSING_DIR := build/crossings
CROSSING_REPORT := $(PYTHON) crossings/crossings_report.py
CROSSINGS := ss_hot_low ff_hot_low ff_cold_high ss_cold_high ss_bcs ff_wcs
CROSSING_BENCHES := receiver jitter cm_servo dump_follower disabled
DUTY_CROSSINGS := 2
DUTY_SAMPLES := 10

# The receiver is held at its own 40 uA and 1 GHz, so that the stretch rows add no runs at the crossings.
# signoff then prints those rows as read at 40 uA and 1 GHz, and the report leaves them out.
PINNED := --at peak_current=40e-6 --at frequency=1e9
AT_receiver := --at tune_start=0,1 $(PINNED)

# Each run gets one core and make runs two at once. A log keeps the command, all that signoff printed
# and the exit status.
crossing_bench = $(basename $*)
crossing_corner = $(patsubst .%,%,$(suffix $*))
crossing_run = signoff sim $(CROSSING_CONFIG) $(crossing_bench) --corner $(crossing_corner) -j 1

$(CROSSING_DIR)/%.samples.log:
	@mkdir -p $(@D)
	@echo "crossings: $(crossing_bench) at $(crossing_corner), $(DUTY_SAMPLES) samples"
	@start=$$SECONDS; command="$(crossing_run) --samples $(DUTY_SAMPLES) --at tune_start=0 $(PINNED) --out $(CROSSING_DIR)/$*.samples"; \
	{ echo "command: $$command"; $$command 2>&1; echo "exit status: $$?"; echo "elapsed: $$((SECONDS - start)) s"; } > $@

$(CROSSING_DIR)/%.log:
	@mkdir -p $(@D)
	@echo "crossings: $(crossing_bench) at $(crossing_corner)"
	@start=$$SECONDS; command="$(strip $(crossing_run) --samples 0 $(AT_$(crossing_bench))) --out $(CROSSING_DIR)/$*"; \
	{ echo "command: $$command"; $$command 2>&1; echo "exit status: $$?"; echo "elapsed: $$((SECONDS - start)) s"; } > $@

crossings: netlists layout
	rm -rf $(CROSSING_DIR)
	$(MAKE) --no-print-directory -j2 $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=$(CROSSING_DIR)/$(bench).%.log))
	worst=$$($(CROSSING_REPORT) worst-duty $(CROSSING_DIR) --crossings $(CROSSINGS) --count $(DUTY_CROSSINGS)); \
	if [ -n "$$worst" ]; then \
	    $(MAKE) --no-print-directory -j2 $$(printf '$(CROSSING_DIR)/receiver.%s.samples.log ' $$worst); \
	fi
	$(CROSSING_REPORT) report $(CROSSING_DIR) --config $(CROSSING_CONFIG) --benches $(CROSSING_BENCHES) \
	    --crossings $(CROSSINGS) --count $(DUTY_CROSSINGS) --output doc/crossings.md

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
