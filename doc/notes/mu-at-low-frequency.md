# Mu factor near 1 at 0.1 GHz

The first LNA netlist had a least mu of 1.00005, at 0.1 GHz, in a schematic .sp run at typical (scratch deck of the LNA with an ideal replica bias). The locked row asks for at least 1 and the plan for 1.05.

Cause: C_B and C_O are in series with both ports, so at low frequency the amplifier reflects almost all power at both ports. With S21 near zero, mu tends to 1/|S22|, and |S22| was 0.99995 because nothing resistive loads RFOUT inside the IP below the band.

Fix: a 1.5 kohm res_high_po bleed from RFOUT to VSS in lna_pass (XROB). It costs about 0.15 dB of gain at 2.44 GHz and defines the DC level of RFOUT. The least mu of the same run rose to 1.068 at typical, 1.062 at ss_cold and 1.077 at ff_hot, still at 0.1 GHz. The rf bench prints mu_min at codes 0, 31 and the calibrated code.
