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

channel: rtl layout
	signoff sim signoff/holt.toml channel --corner $(CORNER)

pad: rtl layout
	signoff sim signoff/holt.toml channel --corner typical --at sen_pad=1.2p --out build/pad

signoff: rtl layout
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
