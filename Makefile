# Squill build and checks

CONFIG := signoff/squill.toml
BUILD := build
IVERILOG ?= iverilog
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all rtl layout layout-png test signoff channel plot bench check clean crossings model throughput

all: rtl layout

rtl: $(BUILD)/sim/sequencer.vvp

$(BUILD)/sim/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $<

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

# Needs matplotlib, which CI does not install
plot: channel
	$(PYTHON) scripts/plot_channel.py build/signoff/squill.sim.channel/spec/channel/typ/channel_waves.txt \
	  doc/channel_typ.png --title "Channel bench, typ, schematic"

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

# Shortest bench of each block at the crossings of the ranges, outside CI; rewrites doc/crossings.rst
crossings: rtl
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf $(BUILD)

# Everything that CI runs
check: rtl layout
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	signoff lock
	@echo "== signoff/pending"
	@cat signoff/pending
