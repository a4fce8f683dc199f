# the python3 that builds the environment, found before PATH turns to the environment
ifndef SYSTEM_PYTHON
SYSTEM_PYTHON := $(shell command -v python3)
endif
export SYSTEM_PYTHON
VENV = build/venv
PYTHON = $(VENV)/bin/python3
SIGNOFF ?= signoff

# every recipe, and every bench that signoff starts, takes python3 from the environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

FUNCTION_RUN = build/signoff/bacsint.sim.function

CORNERS = tt ss_cold ff_hot
CONFIGS = $(wildcard signoff/*.toml)
RUN_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

CROSSINGS = ss_cold_low_passives ff_hot_low_supply ff_cold_high_passives
CROSSING_BENCHES = function inl offset nonoverlap stability noise opamp trim_range
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).txt))

.PHONY: all build layout gmid test logic signoff check clean opamp-gain opamp-gain-2r trim-range crossings plots macro function-compare function-compare-2r

all: build
	$(SIGNOFF) sim signoff/bacsint.toml function --corner tt
	@cat $(FUNCTION_RUN)/spec/function/tt/reads.txt

# the environment is an included makefile, so make builds it before any goal
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(VENV)/ready.mk
endif

$(VENV)/ready.mk: requirements.txt
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --requirement requirements.txt
	echo "# $(VENV) holds requirements.txt" > $@

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build: build/csi_sequencer.spice build/csi_sequencer_2r.spice build/layout/csi_sequencer.gds build/layout/csi_integrator.gds build/layout/csi_bias.gds build/layout/csi_nonoverlap.gds build/layout/bacsint.gds

layout: build/layout/csi_integrator.gds build/layout/csi_bias.gds build/layout/csi_nonoverlap.gds

build/layout/csi_integrator.gds: layout/csi_integrator.tcl layout/csi_opamp.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/csi_integrator.tcl > magic.log 2>&1
	test -s $@

build/layout/csi_bias.gds build/layout/csi_nonoverlap.gds: build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1
	test -s $@

# the sequencer's routed block from the stock flow; its final netlist, tap and fill
# cells included, is what every simulation and LVS take
FLOW_RESULTS = build/flow/results/sky130hd/csi_sequencer/base
SEQUENCER_PORTS = clk,rst_n,comp_en,ph_s,ph_r,ph_d,ph_p
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

$(FLOW_RESULTS)/6_final.gds: rtl/csi_sequencer.sv flow/config.mk flow/constraint.sdc flow/pins.tcl flow/run_flow.py
	mkdir -p build
	$(PYTHON) flow/run_flow.py > build/flow.txt
	test -s $(FLOW_RESULTS)/6_final_cells.v

build/layout/csi_sequencer.gds: $(FLOW_RESULTS)/6_final.gds scripts/routed_pins.py
	mkdir -p build/layout
	$(PYTHON) scripts/routed_pins.py $< $@

build/csi_sequencer.json: $(FLOW_RESULTS)/6_final.gds
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $(FLOW_RESULTS)/6_final_cells.v; \
		hierarchy -top csi_sequencer; write_json $@" > build/csi_sequencer.log

build/csi_sequencer.spice: build/csi_sequencer.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py build/csi_sequencer.json $@ --ports $(SEQUENCER_PORTS) --no-wire-loads

# the two-range sequencer's routed block, from its own flow run and work folder
FLOW_2R_RESULTS = build/flow_2r/results/sky130hd/csi_sequencer_2r/base
SEQUENCER_2R_PORTS = clk,rst_n,comp_en,decision,ph_s,ph_r,ph_d,ph_p,strobe,mux_c,mux_f,rng
FLOW_2R_SOURCES = rtl/csi_sequencer_2r.sv rtl/csi_sequencer.sv flow/run_flow.py \
	$(addprefix flow/csi_sequencer_2r/,config.mk constraint.sdc pins.tcl)

$(FLOW_2R_RESULTS)/6_final.gds: $(FLOW_2R_SOURCES)
	mkdir -p build
	$(PYTHON) flow/run_flow.py --design csi_sequencer_2r > build/flow_2r.txt
	test -s $(FLOW_2R_RESULTS)/6_final_cells.v

build/csi_sequencer_2r.json: $(FLOW_2R_RESULTS)/6_final.gds
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $(FLOW_2R_RESULTS)/6_final_cells.v; \
		hierarchy -top csi_sequencer_2r; write_json $@" > build/csi_sequencer_2r.log

build/csi_sequencer_2r.spice: build/csi_sequencer_2r.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py build/csi_sequencer_2r.json $@ --top csi_sequencer_2r \
		--ports $(SEQUENCER_2R_PORTS) --no-wire-loads

# the whole IP as one hard macro with its LEF abstract
MACRO_LEAVES = $(foreach cell,csi_integrator csi_bias csi_nonoverlap csi_sequencer,build/layout/$(cell).gds)

macro: build/layout/bacsint.gds

build/layout/bacsint.gds: layout/bacsint.tcl layout/bacsint_pins.tcl $(MACRO_LEAVES)
	rm -f $@ build/layout/bacsint.lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bacsint.tcl > bacsint.log 2>&1
	test -s $@ && test -s build/layout/bacsint.lef

gmid:
	$(PYTHON) -m model.gmid

test: build
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) -m benches.logic

# every configuration in signoff/ side by side, each to its verdict in its own log, and fail if any failed
CORES ?= $(shell nproc)
SIGNOFF_LOGS = build/signoff-logs
SIGNOFF_NAMES = $(patsubst signoff/%.toml,%,$(RUN_CONFIGS))
SIGNOFF_TARGETS = $(addprefix signoff-,$(SIGNOFF_NAMES))

# signoff's own -j for each configuration, in eighths of CORES: the macro's one long transistor run
# starts first on a core of its own, bacsint takes three, bacsint_2r four, and the other configurations
# take turns on one more for their first three minutes. Five and four eighths ran eleven processes on eight
# cores, and the offset runs of the fresh-clone CI of commit 09607c4 took about twice their time alone.
# bacsint_2r takes the larger share, because its three transistor sequencer runs of about 600 s each start
# last and ended 405 s after bacsint with four and three eighths (commit f3cdb0b).
SIGNOFF_SHARE_bacsint = 3
SIGNOFF_SHARE_bacsint_2r = 4
SIGNOFF_FIRST = $(filter bacsint_macro,$(SIGNOFF_NAMES))
SIGNOFF_WIDE = $(foreach name,$(SIGNOFF_NAMES),$(if $(SIGNOFF_SHARE_$(name)),$(name)))
SIGNOFF_LANE = $(filter-out $(SIGNOFF_WIDE) $(SIGNOFF_FIRST),$(SIGNOFF_NAMES))
signoff_cores = $(shell echo $$(( ($(CORES) * $(or $(SIGNOFF_SHARE_$(1)),1) + 7) / 8 )))

# each configuration of the lane waits for the one before it
$(foreach pair,$(join $(addsuffix :,$(wordlist 2,$(words $(SIGNOFF_LANE)),$(SIGNOFF_LANE))),$(SIGNOFF_LANE)),\
	$(if $(findstring :,$(pair)),$(eval signoff-$(firstword $(subst :, ,$(pair))): | signoff-$(lastword $(subst :, ,$(pair))))))

signoff: build
	@rm -rf $(SIGNOFF_LOGS)
	@$(MAKE) --no-print-directory -j $(words $(SIGNOFF_FIRST) $(SIGNOFF_WIDE) lane) \
		$(addprefix signoff-,$(SIGNOFF_FIRST) $(SIGNOFF_WIDE) $(lastword $(SIGNOFF_LANE)))
	@status=0; for name in $(SIGNOFF_NAMES); do \
		echo "== signoff/$$name.toml"; tail -n 5 $(SIGNOFF_LOGS)/$$name.log; \
		test "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "== simulation time of each bench and corner"; \
	$(PYTHON) -m scripts.simulation_time build/signoff $(SIGNOFF_NAMES) || status=1; exit $$status

# the status file, not make's exit, carries the verdict, so the lane goes on after a failure
.PHONY: $(SIGNOFF_TARGETS)
$(SIGNOFF_TARGETS): signoff-%:
	@mkdir -p $(SIGNOFF_LOGS)
	@echo "signoff run -j $(call signoff_cores,$*) signoff/$*.toml > $(SIGNOFF_LOGS)/$*.log"
	@start=$$(date +%s); $(SIGNOFF) run -j $(call signoff_cores,$*) signoff/$*.toml > $(SIGNOFF_LOGS)/$*.log 2>&1; \
		status=$$?; echo $$status > $(SIGNOFF_LOGS)/$*.status; \
		echo "signoff/$*.toml: exit $$status after $$(( $$(date +%s) - start )) s with -j $(call signoff_cores,$*)" >> $(SIGNOFF_LOGS)/$*.log

# block benches that no row uses, at every corner
opamp-gain trim-range:
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/bacsint.toml $(subst -,_,$(patsubst opamp-gain,opamp,$@)) --corner $$corner --out build/$@/$$corner || exit 1; \
	done

# the op-amp on the 7.5 uA units of bacsint_2r, with its GBW, supply current and slew into 2 pF
opamp-gain-2r: build/layout/csi_bias.gds
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/bacsint_2r.toml opamp_2r --corner $$corner --out build/$@/$$corner || exit 1; \
	done

# the trim range as on silicon, with Magic's metal4-over-metal3 count taken off every MIM unit
.PHONY: trim-range-silicon
trim-range-silicon: build
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim crossings/silicon_mim.toml trim_range --corner $$corner --out build/$@/$$corner || exit 1; \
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
	$(PYTHON) -m scripts.model_offset_plot build/model/tt.json doc/model_offset.png

# the top level's wire loads for the benches of signoff/bacsint.toml, from the extracted macro less its
# extracted leaves; benches/bacsint_wires.spice is committed, so run this after the macro moves
WIRED_LEAVES = csi_integrator csi_bias csi_nonoverlap csi_sequencer

.PHONY: wire-loads
wire-loads: build/layout/bacsint.gds
	$(SIGNOFF) extract signoff/bacsint_macro.toml bacsint
	$(SIGNOFF) extract signoff/bacsint.toml $(WIRED_LEAVES)
	$(PYTHON) scripts/wire_loads.py netlist/bacsint.spice build/extracted/bacsint.spice \
		$(foreach cell,$(WIRED_LEAVES),build/extracted/$(cell).spice) --out benches/bacsint_wires.spice \
		--source "the extraction of build/layout/bacsint.gds (make wire-loads)"

# the function deck at tt with the sequencer co-simulated and with its extracted transistors, and the
# difference of every Read (make -j2 function-compare runs both decks side by side)
COMPARE = build/function-compare

function-compare: $(COMPARE)/function/reads.txt $(COMPARE)/function_transistor/reads.txt
	$(PYTHON) -m scripts.function_compare $^ > $(COMPARE)/difference.txt
	@cat $(COMPARE)/difference.txt

$(COMPARE)/%/reads.txt: build
	$(SIGNOFF) sim signoff/bacsint.toml $* --corner tt --out $(COMPARE)/$*/run
	cp $(COMPARE)/$*/run/spec/$*/tt/reads.txt $@

# the same for bacsint_2r, its routed sequencer co-simulated and as transistors
COMPARE_2R = build/function-compare-2r

function-compare-2r: $(COMPARE_2R)/function/reads.txt $(COMPARE_2R)/function_transistor/reads.txt
	$(PYTHON) -m benches.function_2r --compare $^ > $(COMPARE_2R)/difference.txt
	@cat $(COMPARE_2R)/difference.txt

# The function bench of bacsint_2r still misses rows on the pending list, so signoff's verdict is ignored
# here, and a run that wrote no reads.txt stops the target at the copy.
$(COMPARE_2R)/%/reads.txt: build
	rm -rf $(COMPARE_2R)/$*/run $@
	-$(SIGNOFF) sim signoff/bacsint_2r.toml $* --corner tt --out $(COMPARE_2R)/$*/run
	cp $(COMPARE_2R)/$*/run/spec/$*/tt/reads.txt $@

# the gain at code 3 against the op-amp's unit current at tt and three temperatures, recorded in doc/
# signoff sim puts a run at another temperature in the folder tt_temp_T.0
GAIN_BIAS = build/gain-bias
GAIN_BIAS_TEMPS = -40 27 105

.PHONY: gain-bias
gain-bias: layout
	for temp in $(GAIN_BIAS_TEMPS); do \
		$(SIGNOFF) sim signoff/bacsint.toml gain_bias --corner tt --at temp=$$temp --out $(GAIN_BIAS)/$$temp || exit 1; \
	done
	$(PYTHON) -m scripts.gain_bias_record --out doc \
		--run "make gain-bias: signoff sim signoff/bacsint.toml gain_bias --corner tt --at temp=T, tree of commit $$(git describe --always --dirty), extracted leaves" \
		-- $(foreach temp,$(GAIN_BIAS_TEMPS),$(temp)=$(GAIN_BIAS)/$(temp)/spec/gain_bias/tt_temp_$(temp).0/command.log)
