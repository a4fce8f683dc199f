PYTHON ?= python3
SIGNOFF ?= signoff
FUNCTION_RUN = build/signoff/bacsint.sim.function

CORNERS = tt ss_cold ff_hot
CONFIGS = $(wildcard signoff/*.toml)
RUN_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

CROSSINGS = ss_cold_low_passives ff_hot_low_supply ff_cold_high_passives
CROSSING_BENCHES = function inl offset nonoverlap stability noise opamp trim_range
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).txt))

.PHONY: all build layout gmid test logic signoff check clean opamp-gain trim-range crossings plots

all: build
	$(SIGNOFF) sim signoff/bacsint.toml function --corner tt
	@cat $(FUNCTION_RUN)/spec/function/tt/reads.txt

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build: build/csi_sequencer.spice build/layout/csi_integrator.gds

layout: build/layout/csi_integrator.gds

build/layout/csi_integrator.gds: layout/csi_integrator.tcl layout/csi_opamp.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/csi_integrator.tcl > magic.log 2>&1
	test -s $@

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

# every configuration in signoff/, each to its verdict, and fail if any failed
signoff: build
	@status=0; for config in $(RUN_CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# block benches that no row uses, at every corner
opamp-gain trim-range:
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/bacsint.toml $(subst -,_,$(patsubst opamp-gain,opamp,$@)) --corner $$corner --out build/$@/$$corner || exit 1; \
	done

check: test signoff

# each block's bench once at the crossings of the specification's ranges, outside CI (make -j6 -k crossings)
crossings: $(CROSSING_RUNS)

build/crossings/%.txt: build/csi_sequencer.spice build/layout/csi_integrator.gds
	mkdir -p build/crossings
	$(SIGNOFF) sim crossings/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out build/crossings/$* > $@.part 2>&1; status=$$?; mv $@.part $@; exit $$status

# datasheet plots from a finished run (make plots RUN="CI run of commit 7e80c50")
plots:
	$(PYTHON) scripts/plots.py build/signoff/bacsint --run "$(RUN)" --out doc

clean:
	rm -rf build

# model records outside CI, from the model bench's parameters at every corner; results go to doc/
.PHONY: model-transfer model-spread model-offset-plot
MODEL_PARAMETERS = $(foreach corner,$(CORNERS),build/model/$(corner).json)

build/model/%.json: build/layout/csi_integrator.gds
	$(SIGNOFF) sim signoff/bacsint.toml model --corner $* --out build/model/$*
	cp build/model/$*/spec/model/$*/model_parameters.json $@

model-transfer: $(MODEL_PARAMETERS)
	$(PYTHON) -m model.records transfer $^

model-spread: $(MODEL_PARAMETERS)
	$(PYTHON) -m model.records spread $^

model-offset-plot: build/model/tt.json
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m scripts.model_offset_plot build/model/tt.json doc/model_offset.png
