# naichirp build, main run and tests
PYTHON ?= python3
JOBS ?= $(shell nproc)
BUILD := build
FSM_VVP := $(BUILD)/rtl/chirp_fsm.vvp

.PHONY: all deps rtl run test clean

all: rtl

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

rtl: $(FSM_VVP)

$(FSM_VVP): rtl/chirp_fsm.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s chirp_fsm -o $@ $<

# whole circuit on transistors at the typical corner, with its waveform plot
run: deps rtl
	signoff sim signoff/naichirp.toml system --corner typical --samples 0 -j 1 --out $(BUILD)/run
	$(PYTHON) bench/plot_system.py $(BUILD)/run/spec/system/typical/system_waves.txt $(BUILD)/run/system_typical.png

# own tests, then the whole sign-off; the pending list is printed either way
test: deps rtl
	$(PYTHON) -m pytest -q tests
	status=0; signoff run signoff/naichirp.toml -j $(JOBS) || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
