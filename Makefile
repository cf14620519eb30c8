# Squill build and checks

CONFIG := signoff/squill.toml
BUILD := build
IVERILOG ?= iverilog
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all rtl layout layout-png test signoff channel plots bench check check-tests clean crossings held-crossings flow model throughput

all: rtl layout

rtl: $(BUILD)/sim/sequencer.vvp

$(BUILD)/sim/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# Sequencer bench around the channel model, and the reset test. Each builds in the run folder that
# signoff gives, or else in its own folder under build/
LOGIC_DIR = $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/$@)
CHANNEL_MODEL ?= model/channel_model.sv
BENCH_ARGS ?=
VVP ?= vvp

.PHONY: sequencer-bench reset-test

sequencer-bench:
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -s sequencer_bench -o $(LOGIC_DIR)/sequencer_bench.vvp \
	  tb/sequencer_bench.sv tb/sequencer_scoreboard.sv $(CHANNEL_MODEL) rtl/sequencer.sv
	$(VVP) -n $(LOGIC_DIR)/sequencer_bench.vvp $(BENCH_ARGS)

reset-test:
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -Wall -s reset_test -o $(LOGIC_DIR)/reset_test.vvp tb/reset_test.sv rtl/sequencer.sv
	$(VVP) -n $(LOGIC_DIR)/reset_test.vvp

# Stretcher core, drawn from the kit's PCells with KLayout's Python module
layout: $(BUILD)/gds/stretcher.gds

$(BUILD)/gds/stretcher.gds: layout/stretcher.py circuit/stretcher.spice
	$(PYTHON_EXE) layout/stretcher.py $@

layout-png: layout
	$(PYTHON_EXE) layout/render.py $(BUILD)/gds/stretcher.gds doc/stretcher_layout.png

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)

# One bench at the typical corner, for example: make bench BENCH=held
bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner typ

channel: rtl layout
	signoff sim $(CONFIG) channel --corner typ

# Plots of the documents from the run folders of a whole sign-off run (needs matplotlib, which CI does not install)
RUN ?= $(BUILD)/signoff/squill/spec
plots:
	$(PYTHON) scripts/plot_channel.py $(RUN)/channel/typ/channel_waves.txt doc/channel_typ.png \
	  --title "Channel bench, typ, extracted stretcher"
	$(PYTHON) scripts/plot_trim.py $(RUN)/peaking/typ doc/trim_codes.png \
	  --title "Slow shaper at each trim code, typ, schematic, 27 C search"
	$(PYTHON) scripts/plot_linearity.py doc/held_linearity.png --title "Held peak against charge, linearity bench, extracted stretcher" \
	  typ=$(RUN)/linearity/typ/linearity_waves.txt slow_cold=$(RUN)/linearity/slow_cold/linearity_waves.txt \
	  fast_hot=$(RUN)/linearity/fast_hot/linearity_waves.txt

# Channel model: its fits, agreement and 200 kcps record at one corner, for example: make model CORNER=slow_cold
CORNER ?= typ
model: rtl layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# Model records at 0.2 to 2 Mcps with the model's typical defaults; the PNG needs matplotlib
throughput:
	$(PYTHON) scripts/model_run.py throughput $(BUILD)/model
	@if $(PYTHON) -c 'import matplotlib' 2>/dev/null; then \
	  $(PYTHON) scripts/plot_throughput.py $(BUILD)/model/throughput.csv doc/model_throughput.png; \
	else echo "matplotlib is not installed, so doc/model_throughput.png is not redrawn"; fi

# Sequencer through OpenROAD-flow-scripts, about 3 CPU minutes; prints its slack, violations and power
flow:
	flow/run.sh $(BUILD)/flow

# Shortest bench of each block at the crossings of the ranges, outside CI; rewrites doc/crossings.rst
crossings: rtl
	$(PYTHON) scripts/crossings.py

# Held bench over 20 mismatch samples at each crossing of supply, temperature and process, outside CI;
# rewrites doc/held_crossings.rst
held-crossings: rtl layout
	$(PYTHON) scripts/held_crossings.py

clean:
	rm -rf $(BUILD)

# Everything that CI runs
# The tests and the sign-off run of each configuration go side by side, because the channel's runs keep every
# core busy and the others then cost little wall time. Each one's output is printed whole when it ends.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: rtl layout
	$(MAKE) --no-print-directory -j -O check-tests $(addprefix check-signoff/,$(CONFIGS))
	signoff lock
	@echo "== signoff/pending"
	@cat signoff/pending

check-tests:
	$(PYTHON) -m pytest -q tests

check-signoff/%:
	@echo "== signoff run $*"
	signoff run $*
