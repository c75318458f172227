.subckt lna_core G S D1 S2 D2 VCAS VSS

* INPUT DEVICE
* 128 fingers of 4 um, 4.4 uA/um at 2.8 mA puts gm/ID near 15 and fT near 9 GHz
* with Cgs small enough for L_B under 8 nH
XM1 D1 G S VSS sky130_fd_pr__nfet_01v8 w=512 l=0.15 nf=128
+ ad=128 as=130 pd=64 ps=81

* CASCODE
* 88 fingers of 4 um, 1/gm2 near 15 ohm is the low side of the interstage match
XM2 D2 VCAS S2 VSS sky130_fd_pr__nfet_01v8 w=352 l=0.15 nf=88
+ ad=88 as=90 pd=44 ps=61

* INTERSTAGE SHUNT
* with L_M, transforms the M1 output resistance down to 1/gm2
XCM D1 VSS sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4

.ends lna_core
