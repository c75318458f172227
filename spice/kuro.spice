.subckt kuro_analog RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP
+ TRIM0 TRIM1 TRIM2 VDD VSS

* LNA
* L_B, L_E, L_M and L_C are off-chip of the drawn core, lumped with Q = inductor_q (10, spice/inductor_q.spice)
XLB RFIN X ind_q10 l=7.0n q={inductor_q}
Xpass X G VB VCAS D2 RFOUT VDD VSS lna_pass
Xcore G_M1 S D1 S2 D2 VCAS_M2 TRIM0 TRIM1 TRIM2 VSS lna_core
XLE S VSS ind_q10 l=0.68n q={inductor_q}
XLM D1 S2 ind_q10 l=3.0n q={inductor_q}
XLC VDD D2 ind_q10 l=7.0n q={inductor_q}

* GATE RESISTANCE
* Estimates from the drawn fingers, bars and spines (tools/draw_lna_core.py --gate-resistance),
* because extraction gives capacitance only and the kit's model has rgatemod = 0
RG1 G G_M1 2.267
RG2 VCAS VCAS_M2 3.048

* WIRE LOADS
* Route estimates between the blocks at 0.1 fF/um (3 um of met4, or 1 um of met1 for the tap):
* 60 um from the core to C_B, 50 um to L_E, 80 um each way to L_M and 80 um to L_C and C_O,
* 40 um from the tap to the OUT rectifier
CwG G VSS 6f
CwS S VSS 5f
CwD1 D1 VSS 8f
CwS2 S2 VSS 8f
CwD2 D2 VSS 8f
CwTAP RFOUT_TAP VSS 4f

* BIAS AND DAC
Xbias IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN VB VCAS TAIL_OUT TAIL_REF VDD VSS lna_bias

* LEVEL DETECTION
* 25 ohm ahead of the OUT rectifier copies the source resistance of CALREF (50 ohm from the bench
* and 50 ohm to VSS), so that the loop balances with RFOUT at the reference EMF whatever the
* rectifiers' own load. Without it, the load of the REF rectifier left the gain 0.25 dB low.
XRT RFOUT RFOUT_TAP sky130_fd_pr__res_generic_po w=2 l=1
Xdetout RFOUT_TAP HOLD_OUT TAIL_OUT DET_EN VDD VSS det_rect
Xdetref CALREF HOLD_REF TAIL_REF DET_EN VDD VSS det_rect
Xcmp HOLD_OUT HOLD_REF STROBE CMP VDD VSS sa_comp

.ends kuro_analog


.subckt kuro RFIN RFOUT CALREF IREF EN CLK DONE CODE0 CODE1 CODE2 CODE3 CODE4
+ SKIP CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 TRIM0 TRIM1 TRIM2 VDD VSS

Xanalog RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP
+ TRIM0 TRIM1 TRIM2 VDD VSS kuro_analog

* PORT CLOCK GATE
* gating ahead of the synchroniser keeps every flop still in power-down
Xclkgate CLK EN VSS VSS VDD VDD CLKG sky130_fd_sc_hd__and2_1

* SAR
* kuro_logic is the SAR with its output buffers, in d_cosim or as kit cells, whichever file the deck includes
Xsar CLKG EN CMP SKIP CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE0 CODE1 CODE2 CODE3 CODE4 HALF STROBE DET_EN DONE VDD VSS kuro_logic

.ends kuro
