# a recipe that pipes into tee fails with its first command
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

COSIM_DIR := build/cosim
SAR_GATES := build/sar/kuro_sar_gates.spice
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the venv comes first, so that signoff's post scripts find numpy and scikit-rf
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all cosim gates venv layout test check cal cal-gates det-mismatch det-noise sweep interstage-sweep trim-procedure leg-mismatch crossings tables model-record model-q datasheet-plots layout-plots clean

all: cosim gates

# SAR IN D_COSIM
cosim: $(COSIM_DIR)/kuro_sar_cosim.so

# vlnggen writes its objects and the library in the current directory and exits
# with status zero on a failed build, so the library is removed first and checked after.
$(COSIM_DIR)/kuro_sar_cosim.so: cosim/kuro_sar_cosim.v rtl/kuro_sar.sv
	mkdir -p $(COSIM_DIR)
	rm -rf $@ $(COSIM_DIR)/kuro_sar_cosim_obj_dir
	cd $(COSIM_DIR) && ngspice vlnggen $(CURDIR)/cosim/kuro_sar_cosim.v $(CURDIR)/rtl/kuro_sar.sv
	test -f $@

# SAR AS KIT CELLS
gates: $(SAR_GATES)

$(SAR_GATES): flow/gates.tcl rtl/kuro_sar.sv
	mkdir -p $(dir $@)
	yosys -q -l $(dir $@)gates.log -c flow/gates.tcl

# PYTHON
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# DRAWN CORE
DRAWN := lna_core lna_bias

layout: $(DRAWN:%=build/merged/%.spice)

build/gds/%.gds: tools/draw_%.py tools/cut_array.py tools/lna_bias_netlist.py | $(VENV)/done
	python3 tools/draw_$*.py $@

# With a cell's extracted key set, signoff extract would copy the merged netlist itself,
# so the keys are emptied here. It refuses a layout that fails LVS.
build/merged/%.spice: build/gds/%.gds spice/%.spice tools/merge_fingers.py
	signoff extract signoff/kuro_core.toml $* -D core_netlist= -D bias_netlist=
	python3 tools/merge_fingers.py $*

layout-plots: venv $(DRAWN:%=build/gds/%.gds)
	for cell in $(DRAWN); do python3 tools/plot_layout.py $$cell; done

# MAIN JOB
# one calibration at tt on the extracted core, without the mismatch samples of its row
cal: venv cosim layout
	signoff sim signoff/kuro.toml cal --corner tt --samples 0

# TESTS AND SIGN-OFF
test: venv
	python3 -m pytest -q tests

# signoff prints the rows of signoff/pending that fail; the whole list, with the project's own keys, is printed here
check: test cosim gates layout
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# RECORDED RUNS OUTSIDE CI
# Each writes its log under build/records/, and doc/recorded_runs.md keeps the results.
RECORDS := build/records
CROSSINGS := tt ff_hot ss_cold ff_hot_1v62 ss_rclow_hot ss_rclow_cold ff_rchigh_hot ff_rchigh_cold
CROSSING_BENCHES := sweep det pd interstage cal rf
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(RECORDS)/crossings/$(corner).$(bench).txt))

det-mismatch: venv cosim layout
	mkdir -p $(RECORDS)
	for corner in ff_hot ss_cold; do \
	  signoff sim tools/det_mismatch.toml det_offset --corner $$corner --out $(RECORDS)/det_mismatch_$$corner \
	    | tee $(RECORDS)/det_mismatch_$$corner.txt || exit 1; done

# an estimate from .noise of the detectors' and the comparator's noise at the strobe, since the devices
# make no noise in a transient
det-noise: venv layout
	mkdir -p $(RECORDS)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim tools/records.toml det_noise --corner $$corner --samples 0 --out $(RECORDS)/det_noise_$$corner \
	    | tee $(RECORDS)/det_noise_$$corner.txt || exit 1; done

# the sweep bench's only row sets vdd = 1.62, so the typical supply is given here
sweep: venv layout
	mkdir -p $(RECORDS)
	signoff sim signoff/kuro.toml sweep --corner tt --at vdd=$$(python3 tools/corner_supply.py signoff/kuro.toml tt) --out $(RECORDS)/sweep | tee $(RECORDS)/sweep.txt

interstage-sweep: venv layout
	mkdir -p $(RECORDS)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim tools/records.toml interstage_impedance --corner $$corner --out $(RECORDS)/interstage_impedance_$$corner \
	    > $(RECORDS)/interstage_impedance_$$corner.txt || exit 1; \
	  signoff sim tools/records.toml interstage_sweep --corner $$corner --out $(RECORDS)/interstage_$$corner \
	    > $(RECORDS)/interstage_$$corner.txt || exit 1; \
	  grep -h "^point\|^supply\|^reference" $(RECORDS)/interstage_$$corner/spec/interstage_sweep/*/run.log \
	    > $(RECORDS)/interstage_$$corner.points; done

# the cal bench once at tt with the synthesised SAR in place of d_cosim
cal-gates: venv gates layout
	mkdir -p $(RECORDS)
	signoff sim tools/gates.toml cal_gates --corner tt --out $(RECORDS)/cal_gates | tee $(RECORDS)/cal_gates.txt

# The radio's trim procedure on transistors: a search at every trim, the trim kept, and what it buys
# against the middle trim. ss_cold, and fast and hot at 1.62 V, where the shunt capacitance at D1 is lowest.
TRIM_CONDITIONS := ss_cold ff_hot_1v62
TRIM_WORKERS ?= 3
trim-procedure: $(TRIM_CONDITIONS:%=$(RECORDS)/trim_%.txt)

$(RECORDS)/trim_%.txt: venv cosim layout
	mkdir -p $(RECORDS)
	KURO_WORKERS=$(TRIM_WORKERS) signoff sim tools/trim.toml trim --corner $* --samples 0 --out $(RECORDS)/trim_$* | tee $@.part
	mv $@.part $@

leg-mismatch: venv
	mkdir -p $(RECORDS)
	python3 tools/merged_leg_mismatch.py | tee $(RECORDS)/leg_mismatch.txt

# One run a corner and bench, so that make -j spreads them over the cores. A missed row makes
# signoff sim exit non-zero; the record keeps that line and goes on. The sweep's only row
# sets vdd = 1.62, so the corner's own supply is given here; pd runs at 85 C, as its row asks.
crossings: $(CROSSING_RUNS)

$(RECORDS)/crossings/%.txt: venv cosim gates layout
	mkdir -p $(RECORDS)/crossings
	signoff sim tools/crossings.toml $(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) --samples 0 \
	  $(if $(filter sweep,$(word 2,$(subst ., ,$*))),--at vdd=$$(python3 tools/corner_supply.py tools/crossings.toml $(word 1,$(subst ., ,$*)))) \
	  --out $(RECORDS)/crossings/$* > $@.part || echo "signoff sim exited $$?" >> $@.part
	mv $@.part $@

# The tables of doc/recorded_runs.md, from the records of crossings, det-mismatch and det-noise, which are not rerun here
tables:
	python3 tools/crossing_tables.py > $(RECORDS)/tables.md
	echo >> $(RECORDS)/tables.md
	python3 tools/calibration_budget.py >> $(RECORDS)/tables.md
	cat $(RECORDS)/tables.md

# The model bench and the compression deck at the three corners, then the model's long records:
# calibrated gain over 10,000 draws a corner, gain and NF against inductor Q, linearity against code,
# the interstage trim against the MIM spread, and the gain error at tt with each element of the model taken out
model-record: venv layout
	mkdir -p $(RECORDS)/model
	signoff sim signoff/kuro.toml model --corner tt,ss_cold,ff_hot --out $(RECORDS)/model/runs > $(RECORDS)/model/runs.txt
	signoff sim tools/records.toml compression --corner tt,ss_cold,ff_hot --out $(RECORDS)/model/compression \
	  > $(RECORDS)/model/compression.txt
	python3 tools/model_record.py | tee $(RECORDS)/model/record.txt
	python3 tools/model_elements.py | tee $(RECORDS)/model/elements_tt.txt

# The model, cal and rf benches with every inductor at Q = 5 at tt and at Q = 7 at ff_hot. A missed
# row makes signoff sim exit non-zero (rf's reach rows miss there); the record keeps that line and goes on.
MODEL_Q := tt:5 ff_hot:7

model-q: venv cosim layout
	mkdir -p $(RECORDS)/model_q
	for point in $(MODEL_Q); do corner=$${point%:*}; q=$${point#*:}; \
	  for bench in model cal rf; do \
	    signoff sim signoff/kuro.toml $$bench --corner $$corner --samples 0 --at inductor_q=$$q \
	      --out $(RECORDS)/model_q/$$corner.q$$q.$$bench > $(RECORDS)/model_q/$$corner.q$$q.$$bench.txt \
	      || echo "signoff sim exited $$?" >> $(RECORDS)/model_q/$$corner.q$$q.$$bench.txt; done; done

# The datasheet's plots and table, from the last make check and make model-record
datasheet-plots: venv
	mkdir -p $(RECORDS)
	python3 tools/datasheet_plots.py
	python3 tools/datasheet_table.py > $(RECORDS)/datasheet_table.md

clean:
	rm -rf build
