export DESIGN_NAME = kuro_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/kuro_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# LIBERTY
# Synthesis reads the kit's typical view, as flow/gates.tcl does for the gate-level netlist. The
# platform sets LIB_FILES after this file is read, hence the override.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
override export LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# The kit's slowest and fastest views. The slow one lies outside the IP's 1.62 V and 85 C, while the
# fast one stops at 1.95 V, 30 mV short of the IP's highest supply, because the kit has none higher.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

# TIMING REPAIR
# Port delays follow the clock tree, so repair runs after the SDC is read again in post_cts.tcl.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export KURO_SDC = $(DESIGN_DIR)/constraint.sdc
