.subckt det_rect IN OUT ITAIL DET_EN VDD VSS
* PAIR
* XMA keeps 110 um2 (0.35 mV sigma), because its gate is the RF load on RFOUT. XMB has 220 um2 at
* L = 1 um (0.23 mV sigma), which also gives it about half the current of XMA and so less of the tail ratio.
XMA VDD GA ITAIL VSS sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=10 ad=63.8 as=63.8 pd=225.8 ps=225.8
XMB OUT GB SB VSS sky130_fd_pr__nfet_01v8 w=220 l=1 nf=10 ad=63.8 as=63.8 pd=225.8 ps=225.8

* SOURCE HOLD
* 4 pF for gain and a quiet source
XCS ITAIL VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* At L = 1 um the channel charge of XMB carries the RF on the common source to the hold (1.9 mV pp at
* ff_hot). XMB therefore sits behind 250 ohm and 2.5 pF, which cost it about 10% of the gain in degeneration.
XRS ITAIL SB VSS sky130_fd_pr__res_high_po w=10 l=6.4
XCS2 SB VSS sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4

* INPUT COUPLING
* 7.2 pF passes 95% of the amplitude to the gate
XCC IN GA sky130_fd_pr__cap_mim_m3_1 w=59.9 l=59.9

* RIPPLE CANCELLATION
* 1 pF holds the undriven gate to the filtered source, which halves the ripple left on the hold.
XCB GB SB sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ENABLE BUFFER
* Logic devices have L = 0.5 um, because at 0.15 um this buffer leaks 0.29 uA at ff and 85 C.
XMI1N ENB DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1P ENB DET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 48 um PMOS drives TOP, which carries XC1 and XCT
XMI2N TOP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2P TOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=13.92 as=13.92 pd=52.64 ps=52.64

* GATE BIAS
* 1.44 Mohm for 1.25 uA, VB at 0.7 VDD
XR1 TOP VB VSS sky130_fd_pr__res_high_po w=0.35 l=434
XR2 VB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1013
* The divider alone would settle in microseconds. XC1 steps VB to its final value when TOP rises, and its
* value allows for the gate loads behind the gate resistors (mostly XCC), so change it when they change.
XC1 TOP VB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* 6 pF holds TOP at RF, so XC1 keeps the RF from the gate resistors off VB. With the gate
* resistors below at half their value, 3 pF left 0.304 mV of ripple at ff_hot.
XCT TOP VSS sky130_fd_pr__cap_mim_m3_1 w=54.7 l=54.7

* GATE FEED
* 1.7 and 3 squares. At twice that, with the tails on their own gate bias, the hold difference was
* 1.16 mV short of its settled value at the strobe after a code step (ff, res and cap high, hot).
XRGA VB GA VSS sky130_fd_pr__res_high_po w=2.82 l=4.87
XRGB VB GB VSS sky130_fd_pr__res_high_po w=1.38 l=4.2

* LOAD
* 25 kohm and 150 um2 for 0.24% ratio sigma
* The drain of XMB and the comparator input make the hold capacitor, 0.29 pF and 7.6 ns with R_D at ss_cold,
* so no MIM is added.
XRD VDD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=107.5

* WIRES
CwOUT OUT VSS 5f
CwGA GA VSS 3f
CwGB GB VSS 3f
CwVB VB VSS 3f
CwTOP TOP VSS 3f
CwITAIL ITAIL VSS 5f
CwSB SB VSS 3f
.ends det_rect
