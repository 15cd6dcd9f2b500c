PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= typical

RTL = rtl/holt_sequencer.sv
COSIM = build/rtl/holt_sequencer.vvp
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout layout-png test cases channel pad crossings signoff check clean

all: rtl

rtl: $(COSIM)

$(COSIM): $(RTL) bench/holt_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s holt_sequencer_cosim -o $@ $^

layout: build/gds/holt_ota.gds

build/gds/holt_ota.gds: layout/holt_ota.py ip/holt_ota.sp
	mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/holt_ota.py $@

layout-png: doc/holt_ota_layout.png

doc/holt_ota_layout.png: build/gds/holt_ota.gds layout/holt_ota_png.py
	$(LAYOUT_PYTHON) layout/holt_ota_png.py $< $@

test:
	$(PYTHON) -m pytest -q tests

cases:
	$(PYTHON) tests/make_cases.py
	$(PYTHON) tests/make_model_cases.py

channel: rtl layout
	signoff sim signoff/holt.toml channel --corner $(CORNER)

pad: rtl layout
	signoff sim signoff/holt.toml channel --corner typical --at sen_pad=1.2p --out build/pad

CROSSINGS = slow_cold_fast_passives fast_hot_slow_passives slow_hot_fast_passives
CROSSING_BENCHES = shifter ota_loop amp_loop gain_stage channel

# The noise row is held at 125 C and the startup row at both ramps, so these take --at.
crossings: rtl layout
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/holt_crossings.toml $$bench --corner $$corner --out build/crossings/$$corner/$$bench || exit 1; \
	  done; \
	  signoff sim crossings/holt_crossings.toml noise --corner $$corner --at temp=125 --out build/crossings/$$corner/noise || exit 1; \
	  for ramp in 1 100; do \
	    signoff sim crossings/holt_crossings.toml startup --corner $$corner --at ramp_us=$$ramp --out build/crossings/$$corner/startup_ramp$$ramp || exit 1; \
	  done; \
	done

signoff: rtl layout
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
