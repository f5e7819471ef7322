PYTHON ?= python3
BUILD := build
CONFIG := signoff/demod.toml
CORNER ?= tt

RTL := rtl/demod_ctrl.sv rtl/demod_ctrl_cosim.sv

.PHONY: all rtl test chain signoff clean

all: rtl

rtl: $(BUILD)/rtl/demod_ctrl.vvp

$(BUILD)/rtl/demod_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s demod_ctrl_cosim -o $@ $(RTL)

test:
	$(PYTHON) -m pytest tests

chain: rtl
	signoff sim $(CONFIG) chain --corner $(CORNER) --samples 0

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

.PHONY: check
check: test signoff

.PHONY: plots
plots:
	$(PYTHON) -m achtag.plot $(BUILD)/signoff/demod.sim.chain/spec/chain/tt/rise_97/trace.txt doc/chain_tt.png \
		"chain at tt, schematic: rising preamble, bit grid 97 us after en"

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3
LAYOUT := $(BUILD)/layout/ota.gds $(BUILD)/layout/bbamp_network.gds $(BUILD)/layout/bbamp.gds

.PHONY: layout layout-plot
layout: $(LAYOUT)

$(LAYOUT) &: layout/bbamp.py
	mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/bbamp.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/bbamp.gds doc/bbamp_layout.png
