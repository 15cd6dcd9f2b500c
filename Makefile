PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= typical

RTL = rtl/holt_sequencer.sv
COSIM = build/rtl/holt_sequencer.vvp
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout extracted layout-png sequencer-flow sequencer-png test cases channel crossings datasheet-runs datasheet sequencer-bench sequencer-reset signoff check clean

all: rtl

rtl: $(COSIM)

$(COSIM): $(RTL) bench/holt_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s holt_sequencer_cosim -o $@ $^

# Icarus benches of the sequencer. Sign-off sets SIM_DIR to its run folder.
SIM_DIR ?= build/sim

sequencer-bench:
	mkdir -p $(SIM_DIR)
	iverilog -g2012 -Wall -s sequencer_tb -o $(SIM_DIR)/sequencer_tb.vvp $(RTL) model/holt_channel_model.sv bench/sequencer_tb.sv
	vvp -n $(SIM_DIR)/sequencer_tb.vvp

sequencer-reset:
	mkdir -p $(SIM_DIR)
	iverilog -g2012 -Wall -s sequencer_reset_tb -o $(SIM_DIR)/sequencer_reset_tb.vvp $(RTL) bench/sequencer_reset_tb.sv
	vvp -n $(SIM_DIR)/sequencer_reset_tb.vvp

# Drawn blocks, each from its own script
DRAWN = holt_ota holt_amp holt_bias holt_trim holt_caps holt_gain_network

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py ip/%.sp
	mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/$*.py $@

# The channel benches simulate the drawn blocks' extractions with their parallel
# fingers merged. Magic gives one device a finger, and the amplifier's 185
# devices alone doubled the cost of a channel microsecond (design notes).
MERGED = holt_ota holt_amp holt_bias holt_gain_network

extracted: $(MERGED:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/gds/%.gds ip/%.sp signoff/%.toml tools/merge_devices.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_devices.py build/extracted/$*.spice $@

layout-png: $(DRAWN:%=doc/%_layout.png)

doc/holt_ota_layout.png: build/gds/holt_ota.gds layout/layout_png.py
	$(LAYOUT_PYTHON) layout/layout_png.py $< $@ 640 820

doc/holt_amp_layout.png: build/gds/holt_amp.gds layout/layout_png.py
	$(LAYOUT_PYTHON) layout/layout_png.py $< $@ 520 840

doc/holt_bias_layout.png: build/gds/holt_bias.gds layout/layout_png.py
	$(LAYOUT_PYTHON) layout/layout_png.py $< $@ 800 560

doc/holt_trim_layout.png: build/gds/holt_trim.gds layout/layout_png.py
	$(LAYOUT_PYTHON) layout/layout_png.py $< $@ 640 660

doc/holt_caps_layout.png: build/gds/holt_caps.gds layout/layout_png.py
	$(LAYOUT_PYTHON) layout/layout_png.py $< $@ 640 520

doc/holt_gain_network_layout.png: build/gds/holt_gain_network.gds layout/layout_png.py
	$(LAYOUT_PYTHON) layout/layout_png.py $< $@ 800 640

SEQUENCER_GDS = build/flow/results/ihp-sg13g2/holt_sequencer/base/6_final.gds

sequencer-flow:
	sh flow/run.sh

sequencer-png: sequencer-flow
	$(LAYOUT_PYTHON) layout/layout_png.py $(SEQUENCER_GDS) doc/holt_sequencer_layout.png 600 600

test:
	$(PYTHON) -m pytest -q tests

cases:
	$(PYTHON) tests/make_cases.py
	$(PYTHON) tests/make_model_cases.py
	$(PYTHON) tests/make_trim_cases.py
	$(PYTHON) tests/make_gain_trim_cases.py
	$(PYTHON) tests/make_trim_weights_cases.py

channel: rtl layout extracted
	signoff sim signoff/holt.toml channel --corner $(CORNER)

CROSSINGS = slow_cold_fast_passives fast_hot_slow_passives slow_hot_fast_passives
CROSSING_BENCHES = shifter static_shifter ota_loop amp_loop gain_stage bias_loop channel trim gain_trim sensor_range membrane

# The noise row is held at 125 C and the startup row at both ramps, so these take --at.
JOBS ?= $(shell nproc)

crossings: rtl layout extracted
	@for corner in $(CROSSINGS); do \
	  signoff sim crossings/holt_crossings.toml $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) --out build/crossings/$$corner/benches || exit 1; \
	  signoff sim crossings/holt_crossings.toml noise --corner $$corner --at temp=125 --out build/crossings/$$corner/noise || exit 1; \
	  signoff sim crossings/holt_crossings.toml startup --corner $$corner --at ramp_us=1,100 -j 2 --out build/crossings/$$corner/startup || exit 1; \
	done

# Gain against temperature, supply and the capacitance on sen, at the typical corner.
datasheet-runs: rtl layout extracted
	signoff sim signoff/holt.toml channel --corner typical --at temp=-40,125 --out build/datasheet/temp
	signoff sim signoff/holt.toml channel --corner typical --at vdd=3.0,3.6 --out build/datasheet/vdd
	signoff sim signoff/holt.toml channel --corner typical --at sen_pad=0.5p,2p --out build/datasheet/pad

# Reads the results of make signoff and make datasheet-runs: the performance tables go
# between their markers in the datasheet and the README, and the curves into doc/.
datasheet:
	$(PYTHON) tools/datasheet_table.py --write doc/datasheet.rst build/signoff/holt $(DRAWN:%=build/signoff/%)
	$(PYTHON) tools/datasheet_table.py --markdown --write README.md build/signoff/holt $(DRAWN:%=build/signoff/%)
	$(PYTHON) tools/datasheet_plots.py build/signoff/holt build/datasheet doc

# The drawn blocks' configurations are short, so they run on two cores beside the
# channel's, one after another, and their reports follow the channel's.
DRAWN_CONFIGS = $(filter-out signoff/holt.toml,$(CONFIGS))

signoff: rtl layout extracted
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@mkdir -p build/logs
	@( for config in $(DRAWN_CONFIGS); do \
	     signoff run $$config -j 2 > build/logs/$$(basename $$config .toml).log 2>&1 || exit 1; \
	   done ) & drawn=$$!; \
	echo "== signoff run signoff/holt.toml"; signoff run signoff/holt.toml; channel=$$?; \
	wait $$drawn; blocks=$$?; \
	for config in $(DRAWN_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log || blocks=1; \
	done; \
	test $$channel -eq 0 && test $$blocks -eq 0

# The tests run on one core beside the sign-off, and their report follows its reports.
check: rtl layout extracted
	@mkdir -p build/logs
	@$(PYTHON) -m pytest -q tests > build/logs/test.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; signoff=$$?; \
	wait $$tests; result=$$?; \
	echo "== $(PYTHON) -m pytest -q tests"; cat build/logs/test.log; \
	test $$signoff -eq 0 && test $$result -eq 0

clean:
	rm -rf build
