COSIM_DIR := build/cosim
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the venv comes first, so that signoff's post scripts find numpy and scikit-rf
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all cosim venv layout test check cal det-mismatch clean

all: cosim

# SAR IN D_COSIM
cosim: $(COSIM_DIR)/kuro_sar_cosim.so

# vlnggen writes its objects and the library in the current directory and exits
# with status zero on a failed build, so the library is removed first and checked after.
$(COSIM_DIR)/kuro_sar_cosim.so: cosim/kuro_sar_cosim.v rtl/kuro_sar.sv
	mkdir -p $(COSIM_DIR)
	rm -rf $@ $(COSIM_DIR)/kuro_sar_cosim_obj_dir
	cd $(COSIM_DIR) && ngspice vlnggen $(CURDIR)/cosim/kuro_sar_cosim.v $(CURDIR)/rtl/kuro_sar.sv
	test -f $@

# PYTHON
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# DRAWN CORE
layout: build/gds/lna_core.gds build/merged/lna_core.spice

build/gds/lna_core.gds: tools/draw_lna_core.py $(VENV)/done
	python3 tools/draw_lna_core.py $@

# With the cell's extracted key set, signoff extract would copy the merged netlist itself,
# so the key is emptied here. It refuses a layout that fails LVS.
build/merged/lna_core.spice: build/gds/lna_core.gds spice/lna_core.spice tools/merge_fingers.py
	signoff extract signoff/kuro_core.toml lna_core -D core_netlist=
	python3 tools/merge_fingers.py lna_core

# MAIN JOB
cal: venv cosim
	signoff sim signoff/kuro.toml cal --corner tt

# TESTS AND SIGN-OFF
test: venv
	python3 -m pytest -q tests

check: test cosim layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# RECORDED RUNS OUTSIDE CI
det-mismatch: venv cosim
	signoff sim tools/det_mismatch.toml det --corner ff_hot --out build/det_mismatch | tee build/det_mismatch.txt

clean:
	rm -rf build
