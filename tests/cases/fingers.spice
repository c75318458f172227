* pair, extracted by Magic
.subckt pair A B OUT BIAS VSS
X0 OUT A TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=1.12 ps=8.56 w=4 l=0.15
X1 TAIL A OUT VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X2 OUT A TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X3 TAIL B OUT VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X4 OUT A TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.3
X5 OUT A TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X6 TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=0.5
X7 VSS BIAS TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5
X8 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=14.4 w=14.4
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 OUT A 1.5e-15
Cw1 TAIL VSS 2e-15
.ends pair
