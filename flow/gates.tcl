yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set orfs $::env(FLOW_HOME)
set out build/sar
file mkdir $out

# the platform's dont-use cells
set dont_use {}
foreach pattern {sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8 sky130_fd_sc_hd__lpflow_*} {
  lappend dont_use -dont_use $pattern
}

# READ
read_liberty -overwrite -setattr liberty_cell -lib $liberty
read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top kuro_sar rtl/kuro_sar.sv
setattr -unset init
hierarchy -check -top kuro_sar

# GENERIC SYNTHESIS
# These steps are those of the flow's synthesis script, so that the netlist matches the one that
# the flow places, before resizing and buffering.
synth -flatten -run :fine -extra-map $orfs/platforms/common/lcu_kogge_stone.v
synth -top kuro_sar -run fine:
opt -purge
extract_fa
techmap -map $orfs/platforms/sky130hd/cells_adders_hd.v
techmap
opt -fast -purge
techmap -map $orfs/platforms/sky130hd/cells_latch_hd.v

# MAPPING
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
set constraints [open $out/abc.constr w]
puts $constraints "set_driving_cell sky130_fd_sc_hd__buf_1"
puts $constraints "set_load 5"
close $constraints
abc -script $orfs/scripts/abc_speed.script -liberty $liberty {*}$dont_use -constr $out/abc.constr -D 100
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_4 A X
check -assert -mapped
tee -o $out/kuro_sar_gates.stat stat -liberty $liberty
write_verilog -noattr $out/kuro_sar_gates.v

# SUPPLY PINS
# write_spice orders a cell's pins as its module declares them, so each cell used gets a blackbox
# with the ports of its kit subcircuit, and its supply pins are tied to VDD and VSS.
set used [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [tee -q -s result.string stat]]]
set ports [dict create]
set kit [open $kit_spice]
while {[gets $kit line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name names] && $name in $used} {
    dict set ports $name [regexp -all -inline {\S+} $names]
  }
}
close $kit
set stubs [open $out/cell_ports.v w]
foreach name $used {
  if {![dict exists $ports $name]} { error "no subcircuit $name in $kit_spice" }
  set list [dict get $ports $name]
  puts $stubs "module $name ([join $list {, }]);\n  inout [join $list {, }];\nendmodule"
}
close $stubs
read_verilog -overwrite -lib $out/cell_ports.v

yosys cd kuro_sar
add -input VDD 1
add -input VSS 1
foreach cell [split [string trim [tee -q -s result.string select -list t:sky130_fd_sc_hd__*]] "\n"] {
  set cell [string range $cell [string length kuro_sar/] end]
  connect -port $cell VPWR VDD
  connect -port $cell VPB VDD
  connect -port $cell VGND VSS
  connect -port $cell VNB VSS
}
yosys cd

# SPICE
# Without the top attribute, write_spice puts the design in a subcircuit of its own.
setattr -mod -unset top kuro_sar
write_spice -big_endian -neg VSS -pos VDD $out/kuro_sar_gates.spice.part

# CHECKS
# spice/kuro_sar_gates.spice connects the subcircuit by position, and only the tie cell's unused
# output may be left open.
set netlist [open $out/kuro_sar_gates.spice.part]
set text [read $netlist]
close $netlist
set header ".SUBCKT kuro_sar clk en cmp skip code_in.4 code_in.3 code_in.2 code_in.1 code_in.0 code.4 code.3 code.2 code.1 code.0 half strobe det_en done VDD VSS"
if {[string first "$header\n" $text] < 0} {
  error "the netlist's ports differ from: $header"
}
foreach line [split $text "\n"] {
  if {[string match *_NC* $line] && ![string match *sky130_fd_sc_hd__conb_1 $line]} {
    error "open pin in: $line"
  }
}
file rename -force $out/kuro_sar_gates.spice.part $out/kuro_sar_gates.spice
