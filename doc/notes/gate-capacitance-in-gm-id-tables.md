# Gate capacitance in the gm/ID tables

The first gm/ID table of nfet_01v8 (tools/gmid.py, L = 0.15 um, tt) gave fT of 22.5 GHz at gm/ID = 14.5, from the operating-point value cgg of the kit's BSIM4 instance.

Cause: the reported cgg holds only the intrinsic charge terms. The overlap and fringe capacitance, about 0.45 fF/um between gate and drain alone, is missing. A 1 GHz AC run of the same device gave 11.9 fF of input capacitance for 10 um against 7.0 fF of cgg, so the table overstated fT by 1.7 times and would have sized M1 too narrow for L_B.

Fix: tools/gmid.py takes the gate capacitance from an AC run at 1 GHz at every bias point, with the drain at AC ground. The table now gives fT of 14.8 GHz at gm/ID = 14.1.
