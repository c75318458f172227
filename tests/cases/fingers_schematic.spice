.subckt pair A B OUT BIAS VSS
XMA OUT A TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 mult=3
XMB OUT B TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMLONG OUT A TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3
XMNARROW OUT A TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMTAIL1 TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMTAIL2 TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XCOUT OUT VSS sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4
.ends pair
