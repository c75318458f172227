# Gain of the interstage match

The LC match between the M1 drain and the M2 source (L_M = 1.7 nH in series, C_M = 0.43 pF from the M1 drain to VSS) raises the gain at the same bias current. The interstage bench runs the whole analog part at code 01001 with the half-LSB leg on, takes S21 at 2.44 GHz, then removes C_M and shorts L_M with `alter` and takes it again. L_M carries only DC, so the bias stays the same.

| Case | Supply current | S21 at 2.44 GHz |
|---|---|---|
| With the match | 3.36 mA | 13.98 dB |
| Without it | 3.39 mA | 13.16 dB |

The match adds 0.82 dB at typical (`signoff sim signoff/kuro.toml interstage --corner tt`, schematic). That is far less than the 5.5 dB of the HBT amplifier in Meng and Zhong (Experimental Results), because the M1 output resistance at 2.44 GHz is only a few times 1/gm2 here and the Q = 10 loss of L_M takes part of the gain back. A scratch run of the same core with an ideal bias gave 0.9 to 1.1 dB from 1.8 to 3.4 mA, and 0.1 dB more noise figure with the match.
