PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all rtl proof unit test signoff crossings clean

all: rtl

rtl: build/rtl/wake_sequencer.vvp

build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s wake_sequencer -o $@ $<

# the 2 MHz proof at typical
proof: rtl
	signoff sim signoff/westwind.toml osc --corner tt --samples 0

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do signoff run $$config; done

test: unit signoff

# block benches at the crossings of the ranges, outside CI; the record goes to doc/crossings.rst
crossings: rtl
	crossings/run.sh

clean:
	rm -rf build
