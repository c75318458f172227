.subckt lna_core G S D1 S2 D2 VCAS VSS

* INPUT DEVICE
* 128 fingers of 4 um, 4.4 uA/um at 2.8 mA puts gm/ID near 15 and fT near 9 GHz
* with Cgs small enough for L_B under 8 nH. Written as fingers with m, because the kit scales
* its corner threshold shift with the instance width, so w=512 would not be the drawn device.
XM1 D1 G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=128 mult=128
+ ad=0.56 as=0.6 pd=4.28 ps=4.6

* CASCODE
* 88 fingers of 4 um, 1/gm2 near 15 ohm is the low side of the interstage match
XM2 D2 VCAS S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=88 mult=88
+ ad=0.56 as=0.6 pd=4.28 ps=4.6

* INTERSTAGE SHUNT
* With L_M, transforms the M1 output resistance down to 1/gm2. The M1 drain and its wiring
* already give most of the shunt arm, so C_M is only 0.1 pF.
XCM D1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends lna_core
