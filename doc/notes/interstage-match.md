# Interstage match

The LC match between the M1 drain and the M2 source is L_M = 1.7 nH in series (off the drawn core, Q = 10) and C_M = 0.1 pF of cap_mim_m3_1 from the M1 drain to VSS. The interstage bench runs the whole analog part at code 01001 with the half-LSB leg on, takes the gain and the noise figure at 2.44 GHz from a noiseless 50 ohm source and load, then removes C_M and shorts L_M with `alter` and takes both again. L_M carries only DC, so the bias moves by less than 1%.

| Corner | Supply (mA) | Gain with / without (dB) | NF with / without (dB) |
|---|---|---|---|
| tt | 2.13 | 13.97 / 13.02 | 2.60 / 2.63 |
| ss_cold | 2.00 | 14.38 / 13.24 | 2.06 / 2.09 |
| ff_hot | 2.33 | 13.17 / 12.42 | 3.05 / 3.08 |

The match adds 0.76 to 1.14 dB and takes 0.02 to 0.03 dB off the noise figure (interstage runs of `make crossings`, drawn core extracted, C_O of 16 um). That is far below the 5.5 dB of the HBT amplifier in Meng and Zhong (Experimental Results), because the M1 output resistance at 2.44 GHz is only a few times 1/gm2 here and the Q = 10 loss of L_M takes part of the gain back.

## Choice of L_M and C_M

The first core had C_M = 0.43 pF. `make interstage-sweep` runs L_M from 1.0 to 3.6 nH and C_M from 0 to 0.43 pF at the current of code 01001 on the extracted core and prints gain, noise figure and S11 at each point (results in doc/recorded_runs.md). It showed:

- Gain rises and noise figure falls as C_M shrinks, at every L_M. The drain of the 128-finger M1 and its wiring (about 90 fF from D1 to S, G and VSS in the drawn cell) already give more than the shunt arm that the match needs, so added capacitance only detunes it. At 1.7 nH and tt, 0.43 pF gave 13.48 dB and 2.79 dB against 13.97 dB and 2.60 dB at 0.1 pF.
- Gain keeps rising with L_M up to 3.6 nH, but S11 degrades quickly, because the higher interstage impedance raises the Miller capacitance of M1 (Cgd and the 15 fF of D1 to G wiring). At ff_hot with 0.1 pF, S11 at 2.44 GHz is -11.4 dB at 1.7 nH, -10.3 dB at 2.4 nH and -8.7 dB at 3.6 nH.

We keep a 0.1 pF C_M and 1.7 nH. In the sweep at code 01001 the best gain with S11 still under -10 dB is at 3.0 nH and 0.2 pF, 0.24 dB (ff_hot) to 0.58 dB (ss_cold) above the chosen point, but it leaves S11 at -10.6 dB at ff_hot where the chosen point gives -11.4 dB, and the rf bench's worst S11 over the band at the calibrated code is already near -10 dB there. The input match, not r_o of M1 or the Q of L_M, limits the interstage gain here. The first point (1.7 nH, 0.43 pF) gave 0.49 dB less gain and 0.19 dB more noise figure than the chosen one at tt. The sweep was repeated after C_O went to 16 um (doc/notes/detector-load-after-done.md), and these figures are from that run.
