# Squill build and checks

CONFIG := signoff/squill.toml
BUILD := build
IVERILOG ?= iverilog
PYTHON ?= python3

.PHONY: all rtl layout test signoff channel plot bench check clean

all: rtl layout

rtl: $(BUILD)/sim/sequencer.vvp

$(BUILD)/sim/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# Stretcher core, drawn from the kit's PCells by a klayout.db script
PYTHON_EXE ?= $(PYTHON)

layout: $(BUILD)/gds/stretcher.gds

$(BUILD)/gds/stretcher.gds: layout/stretcher.py circuit/stretcher.spice
	$(PYTHON_EXE) layout/stretcher.py $@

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
