PYTHON ?= python3
CORNER ?= typical

RTL = rtl/holt_sequencer.sv
COSIM = build/rtl/holt_sequencer.vvp
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test cases channel pad signoff check clean

all: rtl

rtl: $(COSIM)

$(COSIM): $(RTL) bench/holt_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s holt_sequencer_cosim -o $@ $^

test:
	$(PYTHON) -m pytest -q tests

cases:
	$(PYTHON) tests/make_cases.py

channel: rtl
	signoff sim signoff/holt.toml channel --corner $(CORNER)

pad: rtl
	signoff sim signoff/holt.toml channel --corner typical --at sen_pad=1.2p --out build/pad

signoff: rtl
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
