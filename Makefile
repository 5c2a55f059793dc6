export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

PYTHON ?= python3
JOBS ?= $(shell nproc)
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlist rtl test signoff check channel plots trim sfdr-floor clean

all: netlist rtl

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

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

check: setup all test signoff

channel: setup all
	signoff sim signoff/bluewell_sampler.toml channel --corner tt

# DATASHEET PLOTS, FROM THE LAST SIGN-OFF RUN
plots:
	$(PYTHON) scripts/plot_datasheet.py

# TRIM TABLE
trim: netlist
	$(PYTHON) scripts/trim.py

# NUMERICAL FLOOR OF THE SFDR BENCH, OUTSIDE CI
sfdr-floor: netlist
	$(PYTHON) scripts/sfdr_breakdown.py --floor

clean:
	rm -rf $(BUILD)
