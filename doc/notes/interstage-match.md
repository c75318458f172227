# Interstage match

The section between the M1 drain (D1) and the M2 source (S2) is L_M = 3.0 nH in series (off the drawn core, Q = 10) and C_M = 0.15 pF of cap_mim_m3_1 (8.5 x 8.5 um) from D1 to VSS, beside about 0.33 pF that D1 already carries at tt (drain junction, Cgd overlap and wiring). The input is re-centred with it: L_B is 6.6 nH and C_B stays at 1.9 pF. The interstage bench runs the whole analog part at code 01001 with the half-LSB leg on, takes gain and noise figure at 2.44 GHz from a noiseless 50 ohm source and load, then removes C_M and shorts L_M with `alter` and takes both again, with L_B and C_B as they are. L_M carries only DC, so the bias does not move.

## Impedances at D1 and S2

benches/interstage_impedance.sp holds kuro_analog at the calibrated code of a corner (HALF on, detectors on, 50 ohm at RFIN and RFOUT), opens L_M at RF by setting it to 1 H, which keeps the DC path, and drives a 1 A AC current into D1 and then into S2. It prints the admittance at D1 with and without C_M, and with the M1 gate shorted at RF, and the impedance at S2. Runs of `signoff sim tools/records.toml interstage_impedance --corner C --samples 0` on the circuit of commit 6610c1c (L_M 1.7 nH, C_M 0.1 pF, L_B 7.0 nH, the DAC before the change below), extracted core:

| Corner | Code | Supply (mA) | M1 current (mA) | gm2 (mS) | R_D1 (ohm) | C at D1, no C_M (pF) | C at D1, gate shorted (pF) | Z_S2 (ohm) | Y_S2 (mS) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 2.46 | 2.02 | 34.4 | 144.6 | 0.726 | 0.325 | 45.2 - j6.5 | 21.7 + j3.1 |
| ss_cold | 8 | 2.21 | 1.78 | 34.5 | 144.1 | 0.752 | 0.355 | 39.3 - j8.4 | 24.3 + j5.2 |
| ff_hot | 14 | 2.99 | 2.49 | 37.5 | 131.1 | 0.692 | 0.275 | 48.9 - j0.4 | 20.5 + j0.2 |

The capacitance seen at D1 is about 0.4 pF more than the drain, Cgd and wiring give with the gate shorted. Cgd carries D1 to the gate, which sits on the tuned input network, and gm returns that as a mostly capacitive admittance. The same path sets R_D1 at 131 to 145 ohm, well under the 200 to 400 ohm of the hand estimate in review finding T8. R_S2 = Re(1/Y_S2) is 39 to 49 ohm, above 1/gm2 (27 to 29 ohm), because M2 sees R_C and the output match at its drain.

With Q = sqrt(R_D1/R_S2 - 1), X_L = Q R_S2 (plus the reactance of Z_S2) and X_C = R_D1/Q, the lossless L-match is:

| Corner | Q | L_M (nH) | Shunt C at D1 (pF) | L_M with its Q = 10 loss (nH) | Shunt C then (pF) |
|---|---|---|---|---|---|
| tt | 1.48 | 4.80 | 0.67 | 4.97 | 0.60 |
| ss_cold | 1.63 | 4.74 | 0.74 | 4.95 | 0.65 |
| ff_hot | 1.30 | 4.16 | 0.65 | 4.25 | 0.58 |

The shunt arm that the match needs is already at D1 without any MIM, so the match asks for about 4.2 to 5.0 nH and no C_M. That point is in the sweep below and fails the input match.

## Sweep

`make interstage-sweep` runs the impedance deck and then benches/interstage_sweep.sp at tt, ss_cold and ff_hot. The sweep holds the calibrated code with HALF on and the detectors on, so the current is the same at every point, and steps L_M (1.7 to 6.0 nH, Q = 10) and the MIM at D1 (0 to 0.9 pF, set with `alter` on the capacitor inside XCM). At each point L_B is solved for zero input reactance at 2.44 GHz (one step is exact, since L_B is in series at RFIN), then it prints gain at 2.44 GHz, worst S11 from 2.40 to 2.48 GHz, the least mu from 0.1 to 10 GHz, and NF (290 K source, noiseless ports), and the gain and NF without the match (C_M out, L_M shorted) at the same L_B. Results are in doc/recorded_runs.md.

- Gain is highest with no MIM at every L_M, and peaks at 4.5 to 5.0 nH (15.07 dB at tt, 15.58 dB at ss_cold, 14.30 dB at ff_hot at 4.0 nH), which is the L-match above. S11 is then -7.1 to -7.6 dB. We did not take it.
- S11 binds. The real part of the input impedance is 27 to 30 ohm at the points near the choice (L_B's own 10 ohm included), and falls as L_M rises and as C_M falls, because the larger swing at D1 feeds more back through Cgd. L_B and C_B only move the reactance, so they cannot restore it.
- The NF that the match adds is negative up to about 0.15 pF of MIM at 3.0 nH and rises with C_M, to +0.001 dB at ff_hot at 3.0 nH and 0.2 pF. The M2 noise that finding U3 expected at a full match does not appear, because R_S2 stays 1.4 to 1.8 times 1/gm2 here and the lower drive impedance at D1 cuts the L_B and M1 terms more than M2's term grows. NF falls slightly as L_M rises at a fixed MIM.
- mu is 1.16 to 1.24 at every point, set at 0.1 GHz by the bleed at RFOUT, and at least 1.21 above 1 GHz.

The best points with S11 at most -10 dB and no added NF at all three corners (gain, S11 and added NF in dB):

| L_M, MIM | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.7 nH, 0.1 pF, as built, L_B re-centred | 14.15, -13.8, -0.025 | 14.44, -14.4, -0.031 | 13.83, -12.5, -0.010 |
| 2.5 nH, 0.1 pF | 14.55, -11.7, -0.055 | 14.94, -11.9, -0.060 | 14.08, -10.9, -0.035 |
| 3.0 nH, 0.1 pF | 14.73, -10.7, -0.072 | 15.18, -10.7, -0.075 | 14.17, -10.1, -0.047 |
| 3.0 nH, 0.15 pF, chosen | 14.68, -11.3, -0.050 | 15.16, -11.2, -0.058 | 14.11, -10.6, -0.024 |
| 3.5 nH, 0.2 pF | 14.74, -11.2, -0.043 | 15.29, -10.8, -0.055 | 14.07, -10.7, -0.011 |
| 4.0 nH, 0.2 pF | 14.79, -10.7, -0.057 | 15.37, -10.2, -0.068 | 14.04, -10.3, -0.020 |
| 4.5 nH, no MIM, near the L-match, miss | 15.07, -7.6, -0.147 | 15.56, -7.4, -0.139 | 14.27, -7.4, -0.113 |
| 3.0 nH, 0.2 pF, miss on NF | 14.62, -11.9, -0.026 | 15.12, -11.7, -0.040 | 14.04, -11.2, +0.001 |

We chose 3.0 nH with 0.15 pF. It gives the most gain at ff_hot, the corner that draws the most current, of the points that keep 0.6 dB of S11 margin at every corner, and its added NF is 0.024 dB under the row at ff_hot. 3.5 nH with 0.2 pF gains 0.06 to 0.13 dB at tt and ss_cold but loses 0.04 dB at ff_hot and leaves half the NF margin. Against the as-built section with L_B re-centred, the chosen point adds 0.53 dB at tt, 0.72 dB at ss_cold and 0.28 dB at ff_hot.

C_B was kept. In a scratch run at the chosen point with L_B re-solved each time, 2.5 pF and 3.2 pF gave 0.10 and 0.17 dB more gain and 0.07 and 0.11 dB less NF at tt, because L_B falls to 6.0 and 5.5 nH and loses less, but S11 at ff_hot rose by 0.35 and 0.6 dB, to -10.3 and -9.8 dB. The same scratch runs at lower codes (the current that the DAC change below gives) moved S11 by at most 0.4 dB, better at the lower currents.

## Trim

The total shunt capacitance at D1 is 0.48 pF at tt (0.33 pF of drain, Cgd and wiring and 0.15 pF of MIM), 0.43 pF at ff_hot and 0.50 pF at ss_cold. The switched bank should add about 0.07 pF (15% of the total) at its middle code, so that the fixed MIM keeps about 0.08 pF, less the bank switches' off capacitance. A range of 0 to 0.14 pF (about 0.02 pF a step) spans +-15% of the total, which covers the MIM spread (11%) and the drain junction's spread on 0.48 pF with room. Along the sweep, 0.05 pF of MIM moves the gain by 0.05 to 0.08 dB, S11 by 0.5 dB and the added NF by 0.023 dB, so the S11 and NF margins at ff_hot set the ends of the range rather than the gain.

## Against the rows

The interstage bench on the chosen section and the new DAC (code 01001):

| Corner | Supply (mA) | Gain with / without (dB) | NF with / without (dB) | Match gain (dB) | Match NF (dB) |
|---|---|---|---|---|---|
| tt | TT_SUPPLY | TT_GAIN | TT_NF | TT_MATCH | TT_MATCHNF |
| ss_cold | SS_SUPPLY | SS_GAIN | SS_NF | SS_MATCH | SS_MATCHNF |
| ff_hot | FF_SUPPLY | FF_GAIN | FF_NF | FF_MATCH | FF_MATCHNF |

Without the match the input is no longer centred, because the Miller path changes, so part of the gain and NF step is the input match. With L_B re-centred for the circuit without the match, the sweep gives 13.22 dB and 2.78 dB at tt (13.30 dB and 2.23 dB at ss_cold, 13.16 dB and 3.14 dB at ff_hot), within 0.05 dB of the figures at the chosen L_B, so the row's reference is fair to that level.

## First section

The first core had C_M = 0.43 pF, and the first retune cut it to 0.1 pF at 1.7 nH, from a sweep that kept L_B at 7.0 nH and stopped at 3.6 nH and 0.43 pF. With 1.7 nH and about 0.8 pF of effective shunt capacitance at D1, that section resonated near 4.2 GHz and worked as a series inductor at 2.44 GHz. It added 0.69 to 1.11 dB over the three corners. Its sweep at code 01001 found the most gain at 3.0 nH with 0.2 pF, as this one finds it near 3 nH, but did not re-centre the input, so S11 at ff_hot decided against it.
