export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

PYTHON ?= python3
JOBS ?= $(shell nproc)
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlist rtl layout flow flow-picture test signoff check channel plots datasheet trim trim-floor clock-load crossings sfdr-floor power-split clean

all: netlist rtl layout

setup:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

# SCHEMATICS
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# SEQUENCER
rtl: $(BUILD)/rtl/wake_sequencer.spice

$(BUILD)/rtl/wake_sequencer.v: rtl/wake_sequencer.sv scripts/synth_wake_sequencer.tcl
	@mkdir -p $(@D)
	yosys -q -l $(BUILD)/rtl/yosys.log -c scripts/synth_wake_sequencer.tcl -- $@

$(BUILD)/rtl/wake_sequencer.spice: $(BUILD)/rtl/wake_sequencer.v scripts/mapped_to_spice.py
	$(PYTHON) scripts/mapped_to_spice.py $< $@

# CORE LAYOUT
layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.py $(BUILD)/xschem/core.spice
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -r layout/core.py
	@test -s $@

# SEQUENCER THROUGH THE OPENROAD FLOW
# The sequencer_flow bench runs the same script in its own folder, so make signoff needs neither target.
flow:
	$(PYTHON) scripts/sequencer_flow.py $(BUILD)/flow

flow-picture: flow
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -rd folder=$(BUILD)/flow -r scripts/sequencer_picture.py

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q tests

# Both configurations run at once. The models configuration takes every core, because the drawn
# core's two bandwidth runs end in its first quarter and would leave their cores idle after that.
# The logs are printed once both runs have ended, and a failed run then fails the target. Each
# run's CPU time is read from /proc while it runs and tabled at the end.
CORE_JOBS ?= 2
MODEL_JOBS ?= $(JOBS)

signoff: all
	@mkdir -p $(BUILD)/logs
	@pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$name in bluewell_core) jobs=$(CORE_JOBS);; *) jobs=$(MODEL_JOBS);; esac; \
		echo "signoff run $$config -j $$jobs"; \
		( $(PYTHON) scripts/cpu_monitor.py $(BUILD)/logs/$$name.cpu.tsv $(BUILD)/signoff/$$name -- signoff run $$config -j $$jobs \
			> $(BUILD)/logs/$$name.log 2>&1; echo $$? > $(BUILD)/logs/$$name.status ) & \
		pids="$$pids $$!"; \
	done; wait $$pids; \
	failed=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "==== signoff run $$config"; cat $(BUILD)/logs/$$name.log; \
		test "$$(cat $(BUILD)/logs/$$name.status)" = 0 || failed=1; \
	done; \
	echo "==== CPU minutes of the sign-off runs"; \
	$(PYTHON) scripts/run_times.py $(BUILD)/logs/*.cpu.tsv || failed=1; \
	exit $$failed

check: setup all test signoff

channel: setup all
	signoff sim signoff/bluewell_sampler.toml channel --corner tt

# DATASHEET PLOTS AND RESULTS FROM A NAMED SIGN-OFF RUN
# make datasheet RUN=build/signoff RUN_NAME="CI run of commit 3f2ea4f"
RUN ?= build/signoff

plots:
	@test -n "$(RUN_NAME)" || { echo "plots: name the run, for example RUN_NAME=\"CI run of commit 3f2ea4f\"" >&2; exit 1; }
	$(PYTHON) -m pip install -q --no-cache-dir matplotlib
	$(PYTHON) scripts/plot_datasheet.py $(RUN) --name "$(RUN_NAME)"

datasheet: plots
	$(PYTHON) scripts/results_table.py $(RUN)/bluewell_sampler "the $(RUN_NAME)" --datasheet

# TRIM TABLE
trim: netlist
	$(PYTHON) scripts/trim.py

# NUMERICAL FLOOR OF THE TRIM SEARCH, AFTER make trim
trim-floor: netlist
	$(PYTHON) scripts/trim.py --floor
	$(PYTHON) scripts/trim.py --from-logs

# DRIVEN BENCHES AGAINST THE CHANNEL BENCH, CLOCK TIMING
clock-load: all
	$(PYTHON) scripts/clock_load_check.py

# CROSSINGS OF THE CORNERS, OUTSIDE CI
crossings: all
	$(PYTHON) scripts/crossings.py

# NUMERICAL FLOOR OF THE SFDR BENCH, OUTSIDE CI
sfdr-floor: netlist
	$(PYTHON) scripts/sfdr_breakdown.py --floor

# POWER AND POWER-DOWN CURRENT BY BLOCK, OUTSIDE CI
power-split: netlist rtl
	$(PYTHON) scripts/power_split.py

clean:
	rm -rf $(BUILD)
