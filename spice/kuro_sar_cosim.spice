.subckt kuro_logic CLKG EN CMP SKIP CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ CODE0 CODE1 CODE2 CODE3 CODE4 HALF STROBE DET_EN DONE VDD VSS

* INPUT BRIDGE
Ain [%vd(CLKG VSS) %vd(EN VSS) %vd(CMP VSS) %vd(SKIP VSS) %vd(CODE_IN4 VSS) %vd(CODE_IN3 VSS)
+ %vd(CODE_IN2 VSS) %vd(CODE_IN1 VSS) %vd(CODE_IN0 VSS)]
+ [clk_d en_d cmp_d skip_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d] kuro_sar_in
.model kuro_sar_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p

* SAR LOGIC
* The deck defines the model, because only the deck gets its library path substituted.
Asar [clk_d en_d cmp_d skip_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d]
+ [code4_d code3_d code2_d code1_d code0_d half_d strobe_d det_en_d done_d] kuro_sar_logic

* OUTPUT BRIDGE
Aout [code4_d code3_d code2_d code1_d code0_d half_d strobe_d det_en_d done_d]
+ [%vd(code4_a VSS) %vd(code3_a VSS) %vd(code2_a VSS) %vd(code1_a VSS) %vd(code0_a VSS)
+ %vd(half_a VSS) %vd(strobe_a VSS) %vd(det_en_a VSS) %vd(done_a VSS)] kuro_sar_out
.model kuro_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p

* OUTPUT BUFFERS
Xcode0 code0_a VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
Xcode1 code1_a VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
Xcode2 code2_a VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
Xcode3 code3_a VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
Xcode4 code4_a VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
Xhalf half_a VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_2
Xstrobe strobe_a VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_2
Xdet_en det_en_a VSS VSS VDD VDD DET_EN sky130_fd_sc_hd__buf_2
Xdone done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2

.ends kuro_logic
