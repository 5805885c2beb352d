# naichirp build, main run and tests
PYTHON ?= python3
JOBS ?= $(shell nproc)
BUILD := build
FSM_VVP := $(BUILD)/rtl/chirp_fsm.vvp
PYTHON_EXE ?= /opt/eda/bin/python3
comma := ,

.PHONY: all deps rtl layout merged layout_png crossings startup_crossings run test startup_runs cycles restart model_plots transistor_startup spec_table clean

all: rtl

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

rtl: $(FSM_VVP)

# drawn chirp core, build/gds/CELL.gds
layout:
	mkdir -p $(BUILD)/gds
	$(PYTHON_EXE) layout/chirp_core.py

# extracted netlists of the drawn core with parallel fingers merged, build/merged/CELL.spice
DRAWN := ring_osc cap_bank divider inj_driver
merged: layout
	mkdir -p $(BUILD)/merged
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell --out $(BUILD)/extract/$$cell --to $(BUILD)/extracted && \
	  $(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; \
	done

# picture of the drawn core for the documents
layout_png: layout
	$(PYTHON_EXE) layout/plot_core.py

# each block's shortest bench at the crossings of the ranges, written to doc/crossings.md
# A run that gives no value still leaves the table, with n/a in its place, and the target
# then fails.
CROSSING_BENCHES := chirp step amp_rn bias_start bias_loop leakage driver_rout divider_toggle amp_loop alc_threshold alc_filter
CROSSING_CORNERS := typical,typical_cold_low_vdd,typical_hot_high_vdd,slow_cold,fast_hot_low_vdd,slow_cold_low_rc,slow_hot_low_rc,fast_cold_high_rc,fast_hot_high_rc
crossings: merged
	status=0; signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j $(JOBS) --out $(BUILD)/crossings || status=$$?; \
	$(PYTHON) bench/crossings.py $(BUILD)/crossings doc/crossings.md; exit $$status

# the startup bench at the supply and temperature crossings of tt, ss and ff, each held within
# 0.75 to 1.25 of typical, written to doc/startup_crossings.md. Each run takes two cores.
startup_crossings: deps rtl merged
	commit=$$(git describe --always --dirty); status=0; \
	signoff run signoff/startup_crossings.toml -j $$(( ($(JOBS) + 1) / 2 )) || status=$$?; \
	{ echo "# Start-up at the crossings"; echo; \
	  echo "Copied by make startup_crossings from the spec/table.md that signoff wrote in its last run of signoff/startup_crossings.toml,"; \
	  echo "on commit $$commit. The Status column is signoff's own wording."; echo; \
	  cat $(BUILD)/signoff/startup_crossings/spec/table.md; echo; \
	  echo "Each crossing over typical, from the goals of the same run:"; echo; \
	  echo "| Goal | Figure | Status |"; echo "|---|---|---|"; \
	  $(PYTHON) -c "$$GOAL_ROWS" $(BUILD)/signoff/startup_crossings/report.json; } > doc/startup_crossings.md; exit $$status

# signoff's goal items as table rows, in its own wording
export GOAL_ROWS
define GOAL_ROWS
import json, sys
for item in json.load(open(sys.argv[1]))["checks"]["goals"]["items"]:
    print(f"| {item['name']} | {item['text']} | {item['status']} |")
endef

$(FSM_VVP): rtl/chirp_fsm.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s chirp_fsm -o $@ $<

# start-up bench at the typical corner: the model, and the whole circuit on transistors to the
# chirp's end with its waveform plot
run: deps rtl merged
	signoff sim signoff/naichirp.toml startup --corner typical --samples 0 -j 1 --out $(BUILD)/run
	$(PYTHON) bench/plot_system.py $(BUILD)/run/spec/startup/typical/system_waves.txt $(BUILD)/run/system_typical.png

# start-up bench at the five corners, its block runs kept for the sweeps and plots below
STARTUP_CORNERS := typical slow_cold slow_hot fast_cold fast_hot
STARTUP_BLOCKS := $(foreach corner,$(STARTUP_CORNERS),$(BUILD)/startup/spec/startup/$(corner)/blocks/blocks.json)
startup_runs: deps rtl merged
	signoff sim signoff/naichirp.toml startup --corner $(subst $(eval) ,$(comma),$(STARTUP_CORNERS)) --samples 0 \
	  -j $(JOBS) --out $(BUILD)/startup

# every cycles setting at typical, written to doc/cycles.md
cycles: startup_runs
	{ echo "# Start-up against the cycles setting"; echo; \
	  echo "Written by make cycles (bench/startup.py --cycles) from the startup bench's block runs at typical."; echo; \
	  $(PYTHON) bench/startup.py --cycles $(BUILD)/startup/spec/startup/typical/blocks/blocks.json; } > doc/cycles.md

# restart from a crystal still ringing at 2 uA, every phase, five corners
restart: startup_runs
	$(PYTHON) bench/startup.py --restart $(STARTUP_BLOCKS)

# the datasheet's model plots
model_plots: startup_runs
	$(PYTHON) bench/plot_model.py --out doc $(STARTUP_BLOCKS)

# whole start-up on transistors at typical against the model's curve (about 28 minutes on one core)
transistor_startup: deps rtl merged
	signoff sim signoff/transistor_startup.toml full_startup --corner typical --samples 0 -j 1 --out $(BUILD)/full_startup
	$(PYTHON) bench/plot_startup.py $(BUILD)/full_startup/spec/full_startup/typical doc/startup_transistors.png

# signoff's results table of the last make test, kept for the datasheet
spec_table:
	test -f $(BUILD)/signoff/naichirp/spec/table.md
	{ echo "# Results table"; echo; \
	  echo "Copied by make spec_table from the spec/table.md that signoff wrote in its last run of signoff/naichirp.toml."; \
	  echo "The Status column is signoff's own wording."; echo; \
	  cat $(BUILD)/signoff/naichirp/spec/table.md; } > doc/spec_table.md

# own tests, then the whole sign-off of every configuration; the pending list is printed either way
CONFIGS := naichirp ring_osc cap_bank divider inj_driver

test: deps rtl merged
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml -j $(JOBS) || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
