# Interstage match

The section between the M1 drain (D1) and the M2 source (S2) is L_M = 3.0 nH in series (off the drawn core, Q = 10) and a shunt arm at D1 of a 69 fF fixed MIM and the switched trim bank, beside about 0.34 pF that D1 already carries at tt (drain junction, Cgd overlap and wiring). The input is re-centred with it: L_B is 7.0 nH and C_B stays at 1.9 pF. The study below chose 3.0 nH with 0.15 pF of MIM and L_B at 6.6 nH; the trim bank then took the place of that MIM, and L_B went back to 7.0 nH so that every trim keeps S11 within -10 dB (section With the trim bank, and doc/notes/interstage-trim.md). The interstage bench runs the whole analog part at code 01001 with the half-LSB leg on, takes gain and noise figure at 2.44 GHz from a noiseless 50 ohm source and load, then removes C_M and shorts L_M with `alter` and takes both again, with L_B and C_B as they are. L_M carries only DC, so the bias does not move.

## Impedances at D1 and S2

benches/interstage_impedance.sp holds kuro_analog at the calibrated code of a corner (HALF on, detectors on, 50 ohm at RFIN and RFOUT), opens L_M at RF by setting it to 1 H, which keeps the DC path, and drives a 1 A AC current into D1 and then into S2. It prints the admittance at D1 with and without C_M, and with the M1 gate shorted at RF, and the impedance at S2. Runs of `signoff sim tools/records.toml interstage_impedance --corner C --samples 0`, extracted core, on the circuit of commit 6610c1c (L_M 1.7 nH, C_M 0.1 pF, L_B 7.0 nH, the DAC before the change below) with the deck's codes set to the ones cal finds there:

| Corner | Code | Supply (mA) | M1 current (mA) | gm2 (mS) | R_D1 (ohm) | C at D1, no C_M (pF) | C at D1, gate shorted (pF) | Z_S2 (ohm) | Y_S2 (mS) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 2.46 | 2.02 | 34.4 | 144.6 | 0.726 | 0.325 | 45.2 - j6.5 | 21.7 + j3.1 |
| ss_cold | 8 | 2.21 | 1.78 | 34.5 | 144.1 | 0.752 | 0.355 | 39.3 - j8.4 | 24.3 + j5.2 |
| ff_hot | 14 | 2.99 | 2.49 | 37.5 | 131.1 | 0.692 | 0.275 | 48.9 - j0.4 | 20.5 + j0.2 |

The same deck on commit a5163aa (the chosen section and the new DAC, at the codes found there, tt 10, ss_cold 8, ff_hot 15):

| Corner | Code | Supply (mA) | M1 current (mA) | gm2 (mS) | R_D1 (ohm) | C at D1 with C_M (pF) | C at D1, no C_M (pF) | C at D1, gate shorted (pF) | Z_S2 (ohm) | Y_S2 (mS) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 2.20 | 1.76 | 30.9 | 170.5 | 0.839 | 0.690 | 0.337 | 48.1 - j7.5 | 20.3 + j3.1 |
| ss_cold | 8 | 1.97 | 1.55 | 31.0 | 169.7 | 0.889 | 0.719 | 0.365 | 42.1 - j9.4 | 22.6 + j5.1 |
| ff_hot | 15 | 2.76 | 2.26 | 34.7 | 149.1 | 0.790 | 0.660 | 0.287 | 50.9 - j0.9 | 19.7 + j0.3 |

The capacitance seen at D1 is about 0.4 pF more than the drain, Cgd and wiring give with the gate shorted. Cgd carries D1 to the gate, which sits on the tuned input network, and gm returns that as a mostly capacitive admittance. The same path sets R_D1 at 131 to 145 ohm (149 to 170 ohm at the lower current after the change), well under the 200 to 400 ohm of the hand estimate in review finding T8. R_S2 = Re(1/Y_S2) is 39 to 49 ohm, above 1/gm2 (27 to 29 ohm), because M2 sees R_C and the output match at its drain.

With Q = sqrt(R_D1/R_S2 - 1), X_L = Q R_S2 (plus the reactance of Z_S2) and X_C = R_D1/Q, the L-match from the first table is:

| Corner | Q | L_M (nH) | Shunt C at D1 (pF) | L_M with its Q = 10 loss (nH) | Shunt C then (pF) |
|---|---|---|---|---|---|
| tt | 1.48 | 4.80 | 0.67 | 4.97 | 0.60 |
| ss_cold | 1.63 | 4.74 | 0.74 | 4.95 | 0.65 |
| ff_hot | 1.30 | 4.16 | 0.65 | 4.25 | 0.58 |

The shunt arm that the match needs is already at D1 without any MIM, so the match asks for about 4.2 to 5.0 nH and no C_M. That point is in the sweep below and fails the input match.

## Sweep

`make interstage-sweep` runs the impedance deck and then benches/interstage_sweep.sp at tt, ss_cold and ff_hot. The sweep holds the calibrated code with HALF on and the detectors on, so the current is the same at every point, and steps L_M (1.7 to 6.0 nH, Q = 10) and the MIM at D1 (0 to 0.9 pF, set with `alter` on the capacitor inside XCM). At each point L_B is solved for zero input reactance at 2.44 GHz (one step is exact, since L_B is in series at RFIN), then it prints gain at 2.44 GHz, worst S11 from 2.40 to 2.48 GHz, the least mu from 0.1 to 10 GHz, and NF (290 K source, noiseless ports), and the gain and NF without the match (C_M out, L_M shorted) at the same L_B. Results are in doc/recorded_runs.md.

Figures below are from `make interstage-sweep`'s runs (`signoff sim tools/records.toml interstage_sweep --corner C --samples 0`) on commit a5163aa, at the codes found there.

- Gain is highest with no MIM at every L_M, and peaks at 4.5 to 5.5 nH (14.48 dB at tt, 14.76 dB at ss_cold, 14.11 dB at ff_hot at 4.0 nH), which is the L-match above. S11 is then -7.1 to -7.9 dB. We did not take it.
- S11 binds. In scratch runs near the choice the real part of the input impedance was 25 to 31 ohm (L_B's own 10 ohm included), and it falls as L_M rises and as C_M falls, because the larger swing at D1 feeds more back through Cgd. L_B and C_B only move the reactance, so they cannot restore it.
- The NF that the match adds is negative up to about 0.15 pF of MIM at 3.0 nH and rises with C_M, to 0.000 dB at ff_hot at 3.0 nH and 0.2 pF. The M2 noise that finding U3 expected at a full match does not appear, because R_S2 stays 1.4 to 1.8 times 1/gm2 here and the lower drive impedance at D1 cuts the L_B and M1 terms more than M2's term grows. At a fixed MIM, NF falls as L_M rises.
- The least mu is 1.164 (tt), 1.153 (ss_cold) and 1.177 (ff_hot) at every point, set at 0.1 GHz by the bleed at RFOUT, and at least 1.21 above 1 GHz.

Points with S11 at most -10 dB and no added NF at all three corners, and the misses that bound them (gain, worst S11 and added NF in dB; supply 2.19, 1.97 and 2.76 mA):

| L_M, MIM | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.7 nH, 0.1 pF, as built, L_B re-centred | 13.42, -13.7, -0.028 | 13.42, -14.1, -0.036 | 13.59, -12.5, -0.011 |
| 2.5 nH, 0.1 pF | 13.83, -11.9, -0.065 | 13.92, -12.0, -0.073 | 13.85, -10.9, -0.038 |
| 3.0 nH, 0.1 pF | 14.03, -11.0, -0.086 | 14.18, -10.9, -0.094 | 13.95, -10.2, -0.052 |
| 3.0 nH, 0.15 pF, chosen | 13.96, -11.5, -0.059 | 14.14, -11.4, -0.072 | 13.89, -10.7, -0.026 |
| 3.5 nH, 0.2 pF | 14.02, -11.5, -0.052 | 14.28, -11.2, -0.070 | 13.84, -10.8, -0.013 |
| 4.0 nH, 0.2 pF | 14.10, -11.0, -0.070 | 14.40, -10.7, -0.088 | 13.82, -10.4, -0.024 |
| 4.5 nH, 0.25 pF | 13.96, -11.7, -0.059 | 14.31, -11.2, -0.082 | 13.60, -11.1, -0.007 |
| 3.0 nH, 0.2 pF, miss on NF | 13.89, -12.1, -0.031 | 14.09, -11.9, -0.049 | 13.81, -11.3, +0.000 |
| 3.5 nH, 0.1 pF, miss on S11 | 14.18, -10.2, -0.104 | 14.39, -10.1, -0.112 | 14.00, -9.5, -0.063 |
| 4.5 nH, no MIM, near the L-match, miss | 14.45, -7.9, -0.178 | 14.69, -7.7, -0.178 | 14.09, -7.5, -0.124 |

We chose 3.0 nH with 0.15 pF. Of the points that keep at least 0.6 dB of S11 margin at every corner, it gives the most gain at ff_hot, the corner that draws the most current, and its added NF stays 0.026 dB under the row there. 3.5 nH with 0.2 pF gains 0.06 and 0.14 dB at tt and ss_cold but loses 0.05 dB at ff_hot and leaves half the NF margin. Against the as-built section with L_B re-centred, the chosen point adds 0.54 dB at tt, 0.72 dB at ss_cold and 0.30 dB at ff_hot. A first run of the same grid at the codes and mirror of commit 6610c1c (scratch, uncommitted deck) chose the same point, with 0.53, 0.72 and 0.28 dB. L_B is solved per corner in the sweep (6.64, 6.47 and 6.75 nH at the chosen point); the netlist takes 6.6 nH, so the rf bench sees ff_hot slightly off centre.

C_B was kept. In a scratch run at the chosen point at the codes of commit 6610c1c, with L_B re-solved each time, 2.5 pF and 3.2 pF gave 0.10 and 0.17 dB more gain and 0.07 and 0.11 dB less NF at tt, because L_B falls to 6.0 and 5.5 nH and loses less, but S11 at ff_hot rose by 0.35 and 0.6 dB, to -10.3 and -9.8 dB. The same scratch runs at lower codes (the current that the DAC change below gives) moved S11 by at most 0.4 dB, better at the lower currents.

## Trim

The total shunt capacitance at D1 is 0.49 pF at tt (0.34 pF of drain, Cgd and wiring with the gate shorted, and 0.15 pF of MIM), 0.44 pF at ff_hot and 0.51 pF at ss_cold. The switched bank should add about 0.07 pF (15% of the total) at its middle code, so that the fixed MIM keeps about 0.08 pF, less the bank switches' off capacitance. A range of 0 to 0.14 pF (about 0.02 pF a step) spans +-15% of the total, which covers the MIM spread (11%) and the drain junction's spread on 0.49 pF with room. Along the sweep, 0.05 pF of MIM moves the gain by 0.05 to 0.08 dB, S11 by 0.5 dB and the added NF by 0.023 dB, so the S11 and NF margins at ff_hot set the ends of the range rather than the gain.

## Against the rows

`signoff sim signoff/kuro.toml interstage --corner C --samples 0` on commit a5163aa (code 01001, detectors off):

| Corner | Supply (mA) | Gain with / without (dB) | NF with / without (dB) | Match gain (dB) | Match NF (dB) |
|---|---|---|---|---|---|
| tt | 2.00 | 13.76 / 12.31 | 2.92 / 2.98 | 1.447 | -0.061 |
| ss_cold | 1.96 | 14.47 / 12.70 | 2.27 / 2.32 | 1.768 | -0.058 |
| ff_hot | 2.07 | 12.63 / 11.55 | 3.53 / 3.58 | 1.078 | -0.053 |

Against 0.69 to 1.11 dB before, the match now adds 1.08 to 1.77 dB. The least, 1.08 dB at ff_hot, lets the interstage_gain row rise from 0.5 to 0.8 dB, with 0.28 dB of margin for the crossings (ff_hot at 1.62 V gave 0.05 dB less than ff_hot before) and for the trim bank's steps.

Without the match the Miller path changes, so the input is no longer centred, and part of the step is the input match. In the sweep at the chosen point, the circuit without the match gives 12.57 dB and 2.92 dB at tt with the chosen L_B, and 12.52 dB and 2.94 dB with L_B re-centred for it (12.37 and 12.33 dB at ss_cold, 12.96 and 12.92 dB at ff_hot, NF within 0.03 dB). The row's reference is therefore not flattered by the detuning.

## At the calibrated code

`signoff sim signoff/kuro.toml rf --corner C --samples 0` (the search, then .sp and .noise at the code found, extracted core) on commit 6610c1c and on commit a5163aa, which also narrows the PMOS mirror (doc/notes/dac-range.md):

| Corner | Code | Supply (mA) | S21 (dB) | NF (dB) | Worst S11 (dB) | Least mu | Code 0 / 31 (dB) |
|---|---|---|---|---|---|---|---|
| tt, before | 10 | 2.462 | 14.14 | 2.74 | -13.87 | 1.164 | 9.69 / 17.11 |
| tt, after | 10 | 2.193 | 13.97 | 2.86 | -11.44 | 1.164 | 9.10 / 17.05 |
| ss_cold, before | 8 | 2.209 | 14.13 | 2.24 | -14.30 | 1.153 | 10.39 / 17.48 |
| ss_cold, after | 8 | 1.969 | 14.09 | 2.32 | -11.58 | 1.153 | 10.00 / 17.56 |
| ff_hot, before | 14 | 2.991 | 14.06 | 3.06 | -12.18 | 1.177 | 8.65 / 16.16 |
| ff_hot, after | 15 | 2.756 | 13.94 | 3.15 | -10.21 | 1.177 | 7.90 / 15.88 |

The supply current at 14 dB falls by 11% at tt and ss_cold and 8% at ff_hot. NF rises 0.08 to 0.12 dB, because M1 runs at less current, and stays inside the budget (3.0 dB typical, 4.0 dB at the worst corner). S11 keeps 0.21 dB of its -10 dB at ff_hot, where L_B of 6.6 nH is 0.15 nH under the centre that the sweep finds for that corner. Code 31 at ff_hot and 1.62 V gives 15.47 dB (sweep bench).

One cal run at tt on commit a5163aa (`signoff sim signoff/kuro.toml cal --corner tt --samples 0`) found code 10 and gave 13.97 dB, settle 0.76 us and 4.07 mW of active power, against 4.58 mW in the last `make check` before the change.

## With the trim bank

The bank of doc/notes/interstage-trim.md replaced the 0.15 pF MIM, and L_B went back to 7.0 nH (commit 7356375). At TRIM = 100 the interstage bench gives a match gain of 1.352 (tt), 1.653 (ss_cold) and 0.995 (ff_hot) dB and a match NF of -0.060, -0.056 and -0.052 dB, and over every trim and corner the match gain stays within 0.92 to 1.73 dB and the added NF within -0.026 to -0.093 dB. The rf bench at the code found (`signoff sim signoff/kuro.toml rf --corner C --samples 0`, commit 7356375):

| Corner | Code | Supply (mA) | S21 (dB) | NF (dB) | Worst S11 (dB) | Least mu | Code 0 / 31 (dB) |
|---|---|---|---|---|---|---|---|
| tt | 11 | 2.290 | 14.11 | 2.82 | -11.39 | 1.164 | 9.05 / 16.90 |
| ss_cold | 9 | 2.057 | 14.24 | 2.29 | -10.96 | 1.153 | 9.91 / 17.38 |
| ff_hot | 16 | 2.854 | 14.02 | 3.10 | -10.80 | 1.177 | 7.88 / 15.75 |

Against the first section (commit 6610c1c) the supply current at 14 dB falls by 7.0% at tt, 6.9% at ss_cold and 4.6% at ff_hot, for 0.04 to 0.08 dB of NF. Code 31 at ff_hot and 1.62 V gives 15.34 dB (sweep bench). One cal run at tt found code 11 and gave 14.11 dB and 4.23 mW of active power.

The sweep of `make interstage-sweep` was run on commit a5163aa, before the bank. With the bank, its XCM is the fixed MIM with the bank at TRIM = 100 on top, and its run without the match now removes the slices too.

## First section

The first core had C_M = 0.43 pF, and the first retune cut it to 0.1 pF at 1.7 nH, from a sweep that kept L_B at 7.0 nH and stopped at 3.6 nH and 0.43 pF. With 1.7 nH and about 0.8 pF of effective shunt capacitance at D1, that section resonated near 4.2 GHz and worked as a series inductor at 2.44 GHz. It added 0.69 to 1.11 dB over the three corners. Its sweep at code 01001 found the most gain at 3.0 nH with 0.2 pF, as this one finds it near 3 nH, but did not re-centre the input, so S11 at ff_hot decided against it.
