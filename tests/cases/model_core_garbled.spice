* Copied from build/merged/lna_core.spice, which tools/merge_fingers.py writes after make layout, as an input of tests/test_device.py
.subckt lna_core G S D1 S2 D2 VCAS VSS
XM1 D1 G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.56 as=0.595 pd=4.28 ps=4.5475 m=128 mult=128
XCM D1 VSS sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw0 D1 G 1.47147e-14
Cw1 D1 S 5.23038e-14
Cw2 D1 S2 3.0171e-16
Cw3 D1 VSS 9.99376e-15
Cw4 D2 S2 3.64647e-14
Cw5 D2 VCAS 1.03669e-14
Cw6 D2 VSS 5.07721e-15
Cw7 G S 1.73864e-14
Cw8 G VSS 1.52282e-14
Cw9 S VSS 6.58077e-15
Cw10 S2 VCAS 1.30763e-14
Cw11 S2 VSS 6.00379e-15
Cw12 VCAS VSS 1.12751e-1x
.ends lna_core
