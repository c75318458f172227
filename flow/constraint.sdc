current_design kuro_sar

# CLOCK
# CLKG reaches clk through the IP's and2_1 clock gate, so that gate drives it here.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LOADS AND DRIVERS
set inputs [get_ports {en cmp skip code_in[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.005 $outputs

# PORT BUDGETS
# The delays count from the mean clock arrival at the registers once the tree is built, so the
# flow's post-CTS step sets ::clock_tree_built and reads this file again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# CMP settles from the comparator within 30 ns of the strobe edge, and no sooner than 1 ns after it.
set_input_delay {*}$outside -max 30 [get_ports cmp]
set_input_delay {*}$outside -min 1 [get_ports cmp]

# The radio holds SKIP and CODE_IN from before EN rises until DONE, so no edge of theirs meets a
# register in use. They get the comparator's budget all the same, so that every path is timed.
set_input_delay {*}$outside -max 30 [get_ports {skip code_in[*]}]
set_input_delay {*}$outside -min 1 [get_ports {skip code_in[*]}]

# The DAC switches, comparator clock and detector enable must settle within 20 ns of the edge.
set_output_delay {*}$outside -max 20 $outputs
set_output_delay {*}$outside -min 0 $outputs

# EN is asynchronous to CLK and only the wake-up stages sample it, so its release at the registers
# is bounded against their clock and carries no hold or removal check. DET_EN follows EN through
# a buffer and keeps the output budget.
set_input_delay {*}$outside 0 [get_ports en]
set_max_delay 10 -ignore_clock_latency -from [get_ports en] -to [all_registers]
set_false_path -hold -from [get_ports en] -to [all_registers]
