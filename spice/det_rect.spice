.subckt det_rect IN OUT ITAIL DET_EN VDD VSS
* PAIR
* 110 um2 a device for 0.5 mV pair sigma, weak inversion at 24 uA
XMA VDD GA ITAIL VSS sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=10 ad=63.8 as=63.8 pd=225.8 ps=225.8
XMB OUT GB ITAIL VSS sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=10 ad=63.8 as=63.8 pd=225.8 ps=225.8

* SOURCE HOLD
* 4 pF for gain and a quiet source
XCS ITAIL VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* INPUT COUPLING
* 2.4 pF passes 85% of the amplitude to the gate
XCC IN GA sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6

* RIPPLE CANCELLATION
* The gate current of XMA puts 10 mV pp of RF on the source. XCB makes the undriven gate follow it, which
* takes most of that ripple off the hold. 0.3 pF gives the least ripple, and more makes it grow again.
XCB GB ITAIL sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* ENABLE BUFFER
* Logic devices have L = 0.5 um, because at 0.15 um this buffer leaks 0.29 uA at ff and 85 C.
XMI1N ENB DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1P ENB DET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 24 um PMOS charges XC1 and XCT in 15 ns
XMI2N TOP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2P TOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=26.32 ps=26.32

* GATE BIAS
* 1.44 Mohm for 1.25 uA, VB at 0.7 VDD
XR1 TOP VB VSS sky130_fd_pr__res_high_po w=0.35 l=434
XR2 VB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1013
* The divider alone would settle in microseconds. XC1 steps VB to its final value when TOP rises, and its
* value allows for the gate loads behind the gate resistors, so change it when they change.
XC1 TOP VB sky130_fd_pr__cap_mim_m3_1 w=61 l=61
* 3 pF holds TOP at RF, so XC1 keeps the RF from the gate resistors off VB
XCT TOP VSS sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* GATE FEED
* 1.4 and 2.5 kohm give the gates 4 and 3 ns
XRGA VB GA VSS sky130_fd_pr__res_high_po w=1.41 l=4.87
XRGB VB GB VSS sky130_fd_pr__res_high_po w=0.69 l=4.2

* LOAD
* 25 kohm and 150 um2 for 2 mV/mV and 0.25% ratio sigma
* The drain of XMB and the comparator input make the hold capacitor, 0.27 pF and 6.4 ns with R_D, so no MIM is added.
XRD VDD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=107.5

* WIRES
CwOUT OUT VSS 5f
CwGA GA VSS 3f
CwGB GB VSS 3f
CwVB VB VSS 3f
CwTOP TOP VSS 3f
CwITAIL ITAIL VSS 5f
.ends det_rect
