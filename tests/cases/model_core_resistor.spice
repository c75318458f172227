* Copied from build/merged/lna_core.spice, which tools/merge_fingers.py writes after make layout, as an input of tests/test_device.py
.subckt lna_core G S D1 S2 D2 VCAS TRIM0 TRIM1 TRIM2 VSS
XM1 D1 G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.56 as=0.595 pd=4.28 ps=4.5475 m=128 mult=128
XM2 D2 VCAS S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.56 as=0.610909 pd=4.28 ps=4.66909 m=88 mult=88
XSW1 sw1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.42 as=0.525 pd=3.28 ps=4.1 m=8 mult=8
XSW2 sw2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.42 as=0.4725 pd=3.28 ps=3.69 m=16 mult=16
XCS0 D1 sw0 sky130_fd_pr__cap_mim_m3_1 l=8.41 w=2
XSW0 sw0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.42 as=0.63 pd=3.28 ps=4.92 m=4 mult=4
XCS1 D1 sw1 sky130_fd_pr__cap_mim_m3_1 l=9.44 w=3.72
XCM D1 VSS sky130_fd_pr__cap_mim_m3_1 l=17 w=15
XCS2 D1 sw2 sky130_fd_pr__cap_mim_m3_1 l=10.05 w=7.16
Cw0 D1 G 1.47147e-14
Cw1 D1 S 5.23171e-14
Cw2 D1 S2 3.9565e-16
Cw3 D1 TRIM0 2.036e-17
Cw4 D1 TRIM1 4.006e-17
Cw5 D1 TRIM2 6.479e-17
Cw6 D1 VCAS 6.32e-18
Cw7 D1 VSS 3.04611e-14
Cw8 D1 sw0 1.94362e-15
Cw9 D1 sw1 3.91251e-15
Cw10 D1 sw2 7.2819e-15
Cw11 D2 S2 3.64647e-14
Cw12 D2 VCAS 1.03669e-14
Cw13 D2 VSS 5.07727e-15
Cw14 G S 1.73864e-14
Cw15 G VSS 1.52313e-14
Cw16 S VSS 6.59248e-15
Cw17 S2 TRIM0 4.718e-17
Cw18 S2 TRIM1 1.127e-17
Cw19 S2 VCAS 1.30763e-14
Cw20 S2 VSS 5.25589e-15
Cw21 S2 sw0 5.6212e-16
Cw22 S2 sw1 3.663e-17
Cw23 TRIM0 TRIM1 3.315e-17
Cw24 TRIM0 VCAS 8.24e-18
Cw25 TRIM0 VSS 1.03891e-15
Cw26 TRIM0 sw0 4.5531e-16
Cw27 TRIM0 sw1 7.17e-18
Cw28 TRIM1 TRIM2 3.257e-17
Cw29 TRIM1 VSS 1.73877e-15
Cw30 TRIM1 sw0 7.1e-18
Cw31 TRIM1 sw1 9.1092e-16
Cw32 TRIM1 sw2 7.1e-18
Cw33 TRIM2 VSS 3.25339e-15
Cw34 TRIM2 sw1 6.96e-18
Cw35 TRIM2 sw2 1.81219e-15
Rw36 VCAS VSS 10
Cw37 VCAS sw0 2.641e-17
Cw38 VSS sw0 1.65879e-15
Cw39 VSS sw1 3.1106e-15
Cw40 VSS sw2 6.54712e-15
Cw41 sw0 sw1 4.578e-16
Cw42 sw1 sw2 5.0211e-16
.ends lna_core
