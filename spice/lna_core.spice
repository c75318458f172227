.subckt lna_core G S D1 S2 D2 VCAS TRIM0 TRIM1 TRIM2 VSS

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
* With L_M, transforms the M1 output resistance down to 1/gm2. The fixed MIM, the off switches
* and the M1 drain with its wiring give the shunt arm at TRIM = 100. Sizes as in the table of
* tools/draw_lna_core.py.
XCM D1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7

* TRIM BANK
* Slice k is 2^k LSB. Each switch keeps its slice's Q over 20 at 2.44 GHz with 1.62 V on its gate,
* and its drains sit between source fingers to keep the off capacitance low.
XCS0 D1 SW0 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.03
XSW0 SW0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
+ ad=0.28 as=0.42 pd=2.28 ps=3.42
XCS1 D1 SW1 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=4.55
XSW1 SW1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8
+ ad=0.28 as=0.35 pd=2.28 ps=2.85
XCS2 D1 SW2 sky130_fd_pr__cap_mim_m3_1 w=7.16 l=4.85
XSW2 SW2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=16 mult=16
+ ad=0.28 as=0.315 pd=2.28 ps=2.565

.ends lna_core
