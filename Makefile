PYTHON ?= python3
BUILD := build
CONFIG := signoff/demod.toml
CORNER ?= tt

RTL := rtl/demod_ctrl.sv rtl/demod_ctrl_cosim.sv

.PHONY: all rtl test chain signoff clean

all: rtl pex model

rtl: $(BUILD)/rtl/demod_ctrl.vvp

$(BUILD)/rtl/demod_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s demod_ctrl_cosim -o $@ $(RTL)

.PHONY: reset
reset:
	mkdir -p $(BUILD)/reset
	SIGNOFF_DIR=$(BUILD)/reset sh tb/reset.sh

.PHONY: model
model: $(BUILD)/model/demod_model.osdi

$(BUILD)/model/demod_model.osdi: model/demod_model.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

test:
	$(PYTHON) -m pytest tests

chain: rtl pex
	signoff sim $(CONFIG) chain --corner $(CORNER) --samples 0

# OpenROAD flow of demod_ctrl, run and timed in build/flow
.PHONY: flow
flow:
	$(PYTHON) -m achtag.flow

signoff: rtl pex model
	signoff run signoff/bbamp.toml
	$(foreach block,$(BLOCKS),signoff run signoff/$(block).toml &&) true
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

.PHONY: check
check: test rules signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the datasheet's curves at typical; the chain plot reads the trace of `make chain`
.PHONY: plots
plots: rtl pex
	$(PYTHON) -m achtag.plot chain $(BUILD)/signoff/demod.sim.chain/spec/chain/tt/rise_99.5/trace.txt doc/chain_tt.png \
		"chain at tt, every block extracted: rising preamble, mid-bit edge 0.5 us before release"
	signoff sim runs/long.toml amp_curves --corner tt --out $(BUILD)/curves > $(BUILD)/curves.log 2>&1 || (tail -20 $(BUILD)/curves.log; false)
	$(PYTHON) -m achtag.plot amplifier $(BUILD)/curves/spec/amp_curves/tt/response.txt \
		$(BUILD)/curves/spec/amp_curves/tt/noise.txt doc/amp_curves.png \
		"amplifier at tt, extracted: closed-loop response and input-referred noise"

# runs too long for CI, one core each; results are recorded in doc/design_notes.rst
LONG := runs/long.toml
CARRIER_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: carrier
carrier: $(CARRIER_CORNERS:%=carrier-%)

carrier-%: rtl pex
	mkdir -p $(BUILD)/long
	signoff sim $(LONG) carrier --corner $* --at hold=10u --at after=10u --out $(BUILD)/long/carrier_$* > $(BUILD)/long/carrier_$*.log 2>&1 || (tail -20 $(BUILD)/long/carrier_$*.log; false)

# centre of vamp's levels on the amplifier alone, square and sine, growing amplitude
.PHONY: centre
centre: rtl pex
	mkdir -p $(BUILD)/long
	signoff sim -j 4 $(LONG) centre --corner tt,ss_cold,ss_hot,ff_hot --at amplitude=1m,2.2m,4.4m,8.8m --at square=0,1 \
		--out $(BUILD)/long/centre > $(BUILD)/long/centre.log 2>&1 || (tail -20 $(BUILD)/long/centre.log; false)
	grep "^centre " $(BUILD)/long/centre.log

# the chain's carrier stage at a 10 ps step, against which its 40 ps step is held
.PHONY: carrier-reference
carrier-reference: $(CARRIER_CORNERS:%=carrier-reference-%)

carrier-reference-%: rtl pex
	mkdir -p $(BUILD)/long
	signoff sim $(LONG) carrier --corner $* --at max_step=10p --out $(BUILD)/long/reference_$* > $(BUILD)/long/reference_$*.log 2>&1 || (tail -20 $(BUILD)/long/reference_$*.log; false)
	grep -E "=" $(BUILD)/long/reference_$*/spec/carrier/$*_max_step_10p/command.log

# receive mode from the carrier at typical; CARRIER_BITS sets the stream length in bits
CARRIER_BITS ?= 1
CARRIER_MAX_STEP ?= 40p

.PHONY: chain-carrier
chain-carrier: rtl pex
	mkdir -p $(BUILD)/long
	CARRIER_BITS=$(CARRIER_BITS) CARRIER_MAX_STEP=$(CARRIER_MAX_STEP) /usr/bin/time -v \
		signoff sim $(LONG) chain_carrier --corner tt --out $(BUILD)/long/chain_carrier \
		> $(BUILD)/long/chain_carrier.log 2>&1 || (tail -20 $(BUILD)/long/chain_carrier.log; false)
	grep -E "^#|=" $(BUILD)/long/chain_carrier/spec/chain_carrier/tt/command.log

# bit error rate against ASK index and input power from the model at typical, with the
# parameters of the model bench's block runs; MODEL_WORKERS bounds its parallel simulations
.PHONY: ber
ber: rtl pex model
	mkdir -p $(BUILD)/ber
	signoff sim $(CONFIG) model --corner tt --out $(BUILD)/ber/model > $(BUILD)/ber/model.log 2>&1 || (tail -20 $(BUILD)/ber/model.log; false)
	$(PYTHON) -m achtag.ber $(BUILD)/ber/model/spec/model/tt/command.log $(BUILD)/ber
	cp $(BUILD)/ber/ber.png doc/ber.png

.PHONY: crossings
crossings: rtl pex
	signoff run crossings/crossings.toml -j 2

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3
BLOCKS := envdet inject comparator bias
LAYOUT := $(BUILD)/layout/ota.gds $(BUILD)/layout/bbamp_network.gds $(BUILD)/layout/bbamp.gds \
	$(BLOCKS:%=$(BUILD)/layout/%.gds)

.PHONY: layout layout-plot
layout: $(LAYOUT)

$(BUILD)/layout/ota.gds $(BUILD)/layout/bbamp_network.gds $(BUILD)/layout/bbamp.gds &: layout/bbamp.py layout/kit.py
	mkdir -p $(BUILD)/layout $(BUILD)/tmp/bbamp
	TMPDIR=$(abspath $(BUILD)/tmp/bbamp) KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/bbamp.py

# each run has its own TMPDIR: the kit's PCell library writes its preprocessed
# modules to one fixed name in the temporary folder and deletes them, so two
# runs sharing /tmp race (design notes, "Design failures")
$(BUILD)/layout/%.gds: layout/%.py layout/kit.py
	mkdir -p $(BUILD)/layout $(BUILD)/tmp/$*
	TMPDIR=$(abspath $(BUILD)/tmp/$*) KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r $<

# Magic's netlists with the fingers of each device merged, which the benches simulate
PEX := $(BUILD)/pex/ota.spice $(BUILD)/pex/bbamp_network.spice $(BLOCKS:%=$(BUILD)/pex/%.spice)

.PHONY: pex
pex: $(PEX)

$(BUILD)/pex/ota.spice $(BUILD)/pex/bbamp_network.spice &: $(BUILD)/layout/ota.gds $(BUILD)/layout/bbamp_network.gds \
		ip/ota.spice ip/bbamp_network.spice layout/fingers.py
	signoff extract -D extracted= signoff/bbamp.toml ota bbamp_network
	$(PYTHON) layout/fingers.py $(BUILD)/extracted/ota.spice $(BUILD)/pex/ota.spice
	$(PYTHON) layout/fingers.py $(BUILD)/extracted/bbamp_network.spice $(BUILD)/pex/bbamp_network.spice

$(BUILD)/pex/%.spice: $(BUILD)/layout/%.gds ip/%.spice layout/fingers.py
	signoff extract -D extracted= signoff/$*.toml $*
	$(PYTHON) layout/fingers.py $(BUILD)/extracted/$*.spice $@

# the space beside wide metal (M1.f to M5.f) and the reach of substrate ties (LU.b), as the
# kit's rule text states them, on every drawn cell; signoff's drc passed cells that broke them
.PHONY: rules
rules: layout
	$(PYTHON) layout/rules.py $(foreach cell,ota bbamp_network $(BLOCKS),$(BUILD)/layout/$(cell).gds $(cell))

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/bbamp.gds doc/bbamp_layout.png
	$(foreach block,$(BLOCKS),$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/$(block).gds doc/$(block)_layout.png &&) true

# inject draws its resistor units with the doubler's own code
$(BUILD)/layout/inject.gds: layout/envdet.py
