* Written by tools/lna_bias_netlist.py; change the sizes there.
.subckt lna_bias IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN VB VCAS ITAIL_OUT ITAIL_REF VDD VSS

* ENABLE
XMENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hvt header, because the lvt mirrors leak up to 1 nA/um at ff_hot
XMHEAD VDD_SWITCHED EN_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 m=5 mult=5 ad=1.74 as=1.74 pd=12.348 ps=12.348

* POWER-DOWN CLAMPS
XMOFFIREF IREF EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFVB VB EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOFFVCAS VCAS EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOFFSUM SUM EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFFEED FEED EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFTFEED TAIL_FEED EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFVTAIL VTAIL EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFVPC VPC EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE
* The reference, the base and the DAC legs are all built from one 1 um unit,
* because the current of a 1 um device against a wide one moves by 15% over the corners.
* Each group of parallel units is one instance here, and one device a unit in the layout.
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC BASE
XMBASE LEG_BASE IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWBASE SUMN EN LEG_BASE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.29 as=0.435 pd=2.29 ps=3.435

* DAC BIT 0
* 2.5 um2 a unit for 1.9% sigma, 0.11 LSB sigma at the major carry
XMU0 LEG0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW0 SUMN CODE0 LEG0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DAC BIT 1
XMU1 LEG1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW1 SUMN CODE1 LEG1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC BIT 2
XMU2 LEG2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW2 SUMN CODE2 LEG2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC BIT 3
XMU3 LEG3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW3 SUMN CODE3 LEG3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58

* DAC BIT 4
XMU4 LEG4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW4 SUMN CODE4 LEG4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.29 as=0.435 pd=2.29 ps=3.435

* DAC HALF LSB
* two units in series for about half a unit's current
XMUHALF0 HALF_MID IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUHALF1 LEG_HALF IREF HALF_MID VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWHALF SUMN HALF LEG_HALF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DAC CASCODE
* holds the units' drains off VDD, which SUM follows
XMNCAS SUM VCAS SUMN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2 ad=0.725 as=1.45 pd=5.29 ps=10.58

* PMOS MIRROR
* lvt for headroom over VB at ss_cold, the output to diode ratio scales I0 and I_LSB
XMPSUM SUMP SUM VDD_SWITCHED VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 m=2 mult=2 ad=1.45 as=2.9 pd=10.29 ps=20.58
* one finger more than the replica takes, for the current that MSINK pulls from VB
XMPOUT OUTP SUM VDD_SWITCHED VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=1.5 m=5 mult=5 ad=1.218 as=1.218 pd=8.748 ps=8.748
XMPSINK SINK SUM VDD_SWITCHED VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* cascodes from VPC keep both mirror devices about 0.5 V under VDD at any supply
XMPSUMC SUM VPC SUMP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 mult=2 ad=1.45 as=2.9 pd=10.29 ps=20.58
* wide, so that OUTP sits low enough for the replica to track M2
XMPOUTC VB VPC OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=1 m=4 mult=4 ad=1.015 as=1.522 pd=7.29 ps=10.935

* VB SINK
* A copy of one mirror finger, sunk at VB, discharges VB as fast as the old replica diode did.
XMSINKD SINK SINK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435
XMSINK VB SINK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435

* PMOS CASCODE BIAS
XMVPC VPC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long diode, about 0.5 V across the mirror devices at tt
XMPVPC VPC VPC VDD_SWITCHED VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA
* M1 and M2 over 32
XMR1 REPLICA_MID VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435
* drain near VDD like M2's, so that D1 and REPLICA_MID move alike with the supply
XMR2 OUTP VCAS REPLICA_MID VSS sky130_fd_pr__nfet_01v8 w=3.667 l=0.15 m=3 mult=3 ad=0.709 as=0.709 pd=5.276 ps=5.276

* CASCODE BIAS
XMFEED FEED IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPFEED FEED FEED VDD_SWITCHED VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
* 100 uA brings 3.5 pF to 1.25 V in 45 ns
XMPCAS VCAS FEED VDD_SWITCHED VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=1.5 m=4 mult=4 ad=2.175 as=3.262 pd=15.29 ps=22.935
* M2 fingers and density at code 0 over a triode device at about 0.45 V
XMCTOP VCAS VCAS CASCODE_MID VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 mult=4 ad=0.58 as=0.87 pd=4.29 ps=6.435
XMCBOT CASCODE_MID VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DETECTOR TAIL BIAS
* The tails have a gate of their own, so that their 520 um2 does not slow IREF at wake-up.
* 13 fingers of the unit's size, 26 uA, so that TAIL_FEED and VTAIL slew in well under the two wait cycles
XMFEEDT TAIL_FEED IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=13 mult=13 ad=0.156 as=0.156 pd=1.389 ps=1.389
* 1:2, 52 uA into the diode, the current of one tail
XMPTFEED TAIL_FEED TAIL_FEED VDD_SWITCHED VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 m=2 mult=2 ad=1.45 as=2.9 pd=10.29 ps=20.58
XMPTAIL VTAIL TAIL_FEED VDD_SWITCHED VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 m=4 mult=4 ad=1.45 as=2.175 pd=10.29 ps=15.435
* a copy of one tail, so each tail carries the diode's current at any corner
XMTDIODE VTAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 m=26 mult=26 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DETECTOR TAILS
* 26 units of 2 x 5 um, 260 um2 a tail: 0.3% ratio sigma against 0.6% for
* 65 um2 tails. The unit has the reference unit's W/L for the same 0.3 V of saturation headroom.
XMTOUT ITAIL_OUT VTAIL TAIL_OUT_SOURCE VSS sky130_fd_pr__nfet_01v8 w=2 l=5 m=26 mult=26 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTREF ITAIL_REF VTAIL TAIL_REF_SOURCE VSS sky130_fd_pr__nfet_01v8 w=2 l=5 m=26 mult=26 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSWTOUT TAIL_OUT_SOURCE DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=0.725 as=1.45 pd=5.29 ps=10.58
XMSWTREF TAIL_REF_SOURCE DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=0.725 as=1.45 pd=5.29 ps=10.58

.ends lna_bias
