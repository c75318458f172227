.subckt lna_core G S D1 S2 D2 VCAS VSS

* INPUT DEVICE
* 128 fingers of 4 um, 4.4 uA/um at 2.8 mA puts gm/ID near 15 and fT near 9 GHz
* with Cgs small enough for L_B under 8 nH. Written as fingers with m, because the kit scales
* its corner threshold shift with the instance width, so w=512 would not be the drawn device.
XM1 D1 G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=128 mult=128
+ ad=0.56 as=0.6 pd=4.28 ps=4.6

* CASCODE
* 88 fingers of 4 um; 1/gm2 is about 29 ohm at tt, and the source sees 40 to 50 ohm in the match
XM2 D2 VCAS S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=88 mult=88
+ ad=0.56 as=0.6 pd=4.28 ps=4.6

* INTERSTAGE SHUNT
* 0.15 pF beside about 0.33 pF of drain, Cgd and wiring at tt. Feedback through Cgd and the tuned
* input adds about 0.4 pF more at 2.44 GHz, so the shunt arm needs little MIM (doc/notes/interstage-match.md).
XCM D1 VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.ends lna_core
