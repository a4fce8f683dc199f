PYTHON ?= python3
SIGNOFF ?= signoff
FUNCTION_RUN = build/signoff/bacsint.sim.function

.PHONY: all build gmid test logic signoff check clean

all: build
	$(SIGNOFF) sim signoff/bacsint.toml function --corner tt
	@cat $(FUNCTION_RUN)/spec/function/tt/reads.txt

build: build/csi_sequencer.spice

build/csi_sequencer.json: rtl/csi_sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl > build/synth_sequencer.log

build/csi_sequencer.spice: build/csi_sequencer.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py build/csi_sequencer.json $@

gmid:
	$(PYTHON) -m model.gmid

test: build
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) -m benches.logic

signoff: build
	$(SIGNOFF) run signoff/bacsint.toml

check: test signoff

clean:
	rm -rf build
