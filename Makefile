PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all rtl gds extract rules picture proof unit test signoff crossings flow noise model curves plots datasheet clean

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

all: rtl gds model

rtl: build/rtl/wake_sequencer.vvp

build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s wake_sequencer -o $@ $<

gds: build/gds/integrators.gds

build/gds/integrators.gds: layout/integrators.py
	mkdir -p $(@D)
	klayout -zz -rd out=$@ -r $<

# extracted by Magic through signoff, the fingers of each transistor then merged into one device so that
# the macro benches do not evaluate every finger
extract: build/extracted/integrators_merged.spice

build/extracted/integrators_merged.spice: build/gds/integrators.gds circuits/integrators.spice circuits/integrator_ota.spice
	signoff extract signoff/integrators.toml integrators
	$(PYTHON) -m westwind.merge build/extracted/integrators.spice $@

# the Verilog-A model; the model bench compiles its own copy into its run folder
model: build/model/westwind_iq.osdi

build/model/westwind_iq.osdi: model/westwind_iq.va
	mkdir -p $(@D)
	openvaf $< -o $@

# own measurement of LU.b and the wide-metal spacing on the drawn cell
rules: gds
	$(PYTHON) -m westwind.rules --strict build/gds/integrators.gds

# the layout picture of the README, committed
picture: gds
	klayout -zz -rd gds=build/gds/integrators.gds -rd png=doc/integrators_layout.png -r layout/snapshot.py

# the 2 MHz proof at typical
proof: rtl extract
	signoff sim signoff/westwind.toml osc --corner tt --samples 0

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl extract
	set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do signoff run $$config; done

test: unit rules signoff

# block benches at the crossings of the ranges, outside CI; the record goes to doc/crossings.rst
crossings: rtl
	crossings/run.sh

# the sequencer through the stock OpenROAD flow, then timed at the slow and fast corners
flow:
	flow/run.sh build/flow

# output noise estimate at tt from .noise of the OTAs, outside CI; the figures go to doc/noise.rst
NOISE_RUN := build/signoff/noise.sim.noise/spec/noise/tt

noise:
	rm -rf $(NOISE_RUN)
	signoff sim sweeps/noise.toml noise --corner tt --schematic --samples 0
	$(PYTHON) -m westwind.noise $(NOISE_RUN) --rst doc/noise.rst

clean:
	rm -rf build

# the model's tuning curve and long spectrum at tt, fitted by the model bench, with a few transistor wakes
# beside the curve; outside CI, the figures go to doc/model.rst
MODEL_RUN := build/signoff/westwind.sim.model/spec/model/tt

curves: rtl extract
	rm -rf $(MODEL_RUN)
	signoff sim signoff/westwind.toml model --corner tt --samples 0
	$(PYTHON) -m westwind.curves $(MODEL_RUN) --rst doc/model.rst --data build/model

# the datasheet's plots, from make curves and the osc run at tt of the last signoff run
plots:
	$(PYTHON) -m westwind.plots --model-data build/model --osc-run build/signoff/westwind/spec/osc/tt --out doc

# the electrical characteristics of doc/datasheet.rst and the results of the README, from the values of the
# last signoff run
datasheet:
	$(PYTHON) -m westwind.datasheet build/signoff/westwind/spec/values.csv --rst doc/datasheet.rst --readme README.md \
		--model-runs build/signoff/westwind/spec/model --model-rst doc/model.rst --bench-runs build/signoff/westwind/spec
