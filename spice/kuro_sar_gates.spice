* The top instantiates the SAR and its output buffers as kuro_logic. A deck includes this file,
* with the netlist that make builds in build/sar/kuro_sar_gates.spice, in place of
* spice/kuro_sar_cosim.spice, to run the synthesised SAR as kit cells instead of d_cosim.
.subckt kuro_logic CLKG EN CMP SKIP CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ CODE0 CODE1 CODE2 CODE3 CODE4 HALF STROBE DET_EN DONE VDD VSS

* SAR LOGIC
Xlogic CLKG EN CMP SKIP CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ code4_l code3_l code2_l code1_l code0_l half_l strobe_l det_en_l done_l VDD VSS
+ kuro_sar

* OUTPUT BUFFERS
Xcode0 code0_l VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
Xcode1 code1_l VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
Xcode2 code2_l VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
Xcode3 code3_l VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
Xcode4 code4_l VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
Xhalf half_l VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_2
Xstrobe strobe_l VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_2
Xdet_en det_en_l VSS VSS VDD VDD DET_EN sky130_fd_sc_hd__buf_2
Xdone done_l VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2

.ends kuro_logic
