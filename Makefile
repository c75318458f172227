COSIM_DIR := build/cosim
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the venv comes first, so that signoff's post scripts find numpy and scikit-rf
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all cosim venv test check cal det-mismatch clean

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

# DRAWN BIAS
build/gds/lna_bias.gds: tools/draw_lna_bias.py tools/lna_bias_netlist.py | $(VENV)/done
	python3 tools/draw_lna_bias.py $@

# MAIN JOB
cal: venv cosim
	signoff sim signoff/kuro.toml cal --corner tt

# TESTS AND SIGN-OFF
test: venv
	python3 -m pytest -q tests

check: test cosim build/gds/lna_bias.gds
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# RECORDED RUNS OUTSIDE CI
det-mismatch: venv cosim
	signoff sim tools/det_mismatch.toml det --corner ff_hot --out build/det_mismatch | tee build/det_mismatch.txt

clean:
	rm -rf build
