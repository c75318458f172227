.subckt lna_pass X G VB VCAS D2 RFOUT VDD VSS

* INPUT COUPLING AND GATE BIAS
* 1.9 pF is part of the input resonance with L_B and Cgs1
XCB X G sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5
* 3.5 kohm keeps R_B C near 13 ns at ss_cold, because the low codes make the gain steep in VB
XRB VB G VSS sky130_fd_pr__res_high_po w=0.35 l=2.84
* replica noise shorted at RF
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* CASCODE GATE
XCVCAS VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* OUTPUT MATCH
* 7.5 squares, about 2.3 kohm, damp the L_C tank. The high load lifts the gain where it saturates
* with current (ff, hot, res and cap low), so that code 31 reaches 15.2 dB there with the gate resistance.
XRC VDD D2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.58
* series arm of the L-match to 50 ohm, tuned for the least gain spread over the corners with the
* OUT rectifier's 0.48 pF on RFOUT, since the detectors stay on after DONE
XCO D2 RFOUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* DC bleed, keeps mu above 1 where C_B and C_O block both ports
XROB RFOUT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=2.1

* SUPPLY DECOUPLING
XCDD VDD VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* WIRE LOADS
Cw1 X VSS 10f
Cw2 RFOUT VSS 10f
Cw3 VB VSS 5f

.ends lna_pass
