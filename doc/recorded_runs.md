# Recorded runs outside CI

Runs too long for CI are made by make targets, and their results are kept here, misses too. Each writes its logs under build/records/. All of them simulate lna_core and lna_bias from their extracted layout (merged netlists of `make layout`) and the other blocks from their schematics, on this checkout unless a section says otherwise.

## Crossings

`make crossings` runs the shortest bench of each block (sweep for the LNA and the DAC, det for the rectifiers and the comparator, pd for power-down, interstage for the match) and the whole loop (cal, and rf with its own search) once at the three locked corners and at the five crossings defined in tools/crossings.toml, without mismatch. pd runs at 85 C at every corner, as its row asks. `make tables` writes the tables below from those records (tools/crossing_tables.py and tools/calibration_budget.py).

| Corner | Process | Supply (V) | Temperature (C) | Res and cap |
|---|---|---|---|---|
| tt | tt | 1.80 | 25 | typical |
| ff_hot | ff | 1.98 | 85 | low |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ss_rclow_hot | ss | 1.62 | 85 | low |
| ss_rclow_cold | ss | 1.62 | -40 | low |
| ff_rchigh_hot | ff | 1.98 | 85 | high |
| ff_rchigh_cold | ff | 1.98 | -40 | high |

LNA and loop (cal and rf each run their own search; the detectors stay on after DONE, so S21, S11 and NF are taken with them on):

| Corner | Code 0 / 31 (dB) | Code found | Calibrated gain (dB) | Settle (us) | Power (mW) | S21 / S11 / NF (dB) | Least mu |
|---|---|---|---|---|---|---|---|
| tt | 9.85 / 16.84 | 10 | 14.05 | 0.76 | 4.19 | 14.13 / -12.4 / 2.55 | 1.124 |
| ff_hot | 9.13 / 15.87 | 14 | 14.06 | 0.95 | 5.78 | 14.08 / -10.9 / 2.81 | 1.138 |
| ss_cold | 10.28 / 17.23 | 9 | 14.16 | 0.86 | 3.40 | 14.28 / -13.2 / 2.06 | 1.112 |
| ff_hot_1v62 | 8.49 / 15.32 | 17 | 13.95 | 0.77 | 4.99 | 13.98 / -11.6 / 2.78 | 1.136 |
| ss_rclow_hot | 8.00 / 16.24 | 14 | 13.92 | 0.86 | 4.21 | 13.97 / -12.7 / 3.18 | 1.139 |
| ss_rclow_cold | 10.23 / 16.91 | 8 | 13.82 | 0.87 | 3.26 | 13.87 / -12.5 / 2.19 | 1.144 |
| ff_rchigh_hot | 9.33 / 16.35 | 13 | 14.15 | 0.78 | 5.58 | 14.25 / -11.8 / 2.74 | 1.107 |
| ff_rchigh_cold | 12.10 / 17.70 | 4 | 14.01 | 0.77 | 3.68 | 14.11 / -11.0 / 1.97 | 1.111 |

Blocks (interstage holds the detectors off, because it judges the LNA alone):

| Corner | Hold residual at the strobes (mV) | Detector gain (mV/mV) | Hold ripple (mV) | Offset, no mismatch (mV) | Power-down at 85 C (uA) | Match gain / NF (dB) |
|---|---|---|---|---|---|---|
| tt | 0.12 | 2.85 | 0.143 | -0.010 | 0.005 | 0.87 / -0.026 |
| ff_hot | 0.05 | 2.14 | 0.194 | -0.010 | 0.014 | 0.70 / -0.023 |
| ss_cold | 0.52 | 3.66 | 0.119 | -0.008 | 0.003 | 1.05 / -0.025 |
| ff_hot_1v62 | 0.25 | 2.09 | 0.223 | -0.010 | 0.013 | 0.63 / -0.026 |
| ss_rclow_hot | 0.18 | 2.09 | 0.209 | -0.010 | 0.003 | 0.88 / -0.057 |
| ss_rclow_cold | 0.13 | 2.78 | 0.269 | -0.011 | 0.003 | 0.94 / -0.035 |
| ff_rchigh_hot | 0.78 | 2.85 | 0.082 | -0.004 | 0.014 | 0.79 / -0.009 |
| ff_rchigh_cold | 0.80 | 3.65 | 0.106 | -0.007 | 0.014 | 0.92 / -0.005 |

Every block works and every row of signoff/kuro.toml that these benches feed is met at every corner and crossing, so no crossing is kept as a row beyond reach_code31_low_supply. The misses met on the way, each mended at the cause:

- Before the DAC and output load were changed (doc/notes/dac-range.md), code 31 gave 14.2 dB fast and hot at 1.62 V and code 0 gave 14.2 dB at ff with res and cap high at -40 C. The first is now the project row reach_code31_low_supply (sweep at ff_hot and 1.62 V). The second involves the passives' corner, which signoff's `at` cannot set (it only sets parameters), so it is held by this record.
- After that change, cal at ss_cold missed hold_settling with 1.05 mV (doc/notes/hold-settling-at-ss-cold.md); R_B was cut to 3.5 kohm.
- With the larger detector coupling capacitor, the loop calibrated 14.06 to 14.34 dB, because the gain rose when the detectors turned off at DONE (doc/notes/detector-load-after-done.md). With the detectors kept on and C_O still at 15 um, code 31 gave 14.96 dB at ff_hot and 1.62 V, which missed reach_code31 and reach_code31_low_supply. C_O went to 16 um, which gives 15.32 dB there.
- The hold ripple comes within 0.03 mV of its 0.3 mV row at ss with res and cap low at -40 C, against 0.19 mV at the worst locked corner. The hold residual at the strobes is at most 0.80 mV, against 1 mV, at ff with res and cap high.

## Calibration budget

The whole worst error of the calibrated gain at each corner and crossing is the sum of four terms: 3 sigma of the detector chain's offset referred to the amplitude, times 0.0975 dB/mV at 89.1 mV; half the largest DAC step within one code of the code found, which the half-LSB leg leaves at most; the residual settling of the holds at the strobes (cal's hold_settle_mv over the detector's conversion gain); and the compression between the -25 dBm balance and the -45 dBm figure that cal measures. The offset sigma is the larger of the ff_hot and ss_cold records below, since no other corner has a long mismatch record. The code, residual and compression come from the cal runs of `make crossings`, and the steps from its sweep runs.

| Corner | Code found | 3 sigma of the offset (dB) | Half the largest step used (dB) | Residual settling (dB) | Compression (dB) | Worst total (dB) | Nominal calibrated gain (dB) |
|---|---|---|---|---|---|---|---|
| tt | 10 | 0.49 | 0.13 | 0.004 | 0.026 | 0.65 | 14.05 |
| ff_hot | 14 | 0.49 | 0.09 | 0.002 | 0.045 | 0.63 | 14.06 |
| ss_cold | 9 | 0.49 | 0.14 | 0.014 | 0.013 | 0.66 | 14.16 |
| ff_hot_1v62 | 17 | 0.49 | 0.08 | 0.012 | 0.047 | 0.63 | 13.95 |
| ss_rclow_hot | 14 | 0.49 | 0.11 | 0.008 | 0.014 | 0.63 | 13.92 |
| ss_rclow_cold | 8 | 0.49 | 0.15 | 0.004 | 0.019 | 0.66 | 13.82 |
| ff_rchigh_hot | 13 | 0.49 | 0.10 | 0.027 | 0.027 | 0.65 | 14.15 |
| ff_rchigh_cold | 4 | 0.49 | 0.19 | 0.021 | 0.085 | 0.79 | 14.01 |

The worst total is 0.79 dB, at ff with res and cap high at -40 C, where the largest step used (0.38 dB from code 3 to 4) and the compression (0.085 dB) add to the offset term of 0.49 dB. Every corner and crossing is under the 0.9 dB that the review set. The nominal calibrated gains lie from 0.18 dB below to 0.16 dB above 14 dB, within the quantisation and the half-LSB leg.

## Detector mismatch

`make det-mismatch` runs the det_offset bench for 200 fixed mismatch seeds at ff_hot and at ss_cold through tools/det_mismatch.toml. det_offset is the det bench cut to what the offset needs: the holds at 80, 89 and 98 mV for the conversion gain and the hold difference, then eight halvings of the OUT amplitude with one strobe each, all at 20 ps steps. Both rectifiers, the comparator and the extracted bias block's tails are transistors, with the kit's mismatch models on.

| Figure | ff_hot (ff, 1.98 V, 85 C, res and cap low) | ss_cold (ss, 1.62 V, -40 C, res and cap high) |
|---|---|---|
| Offset referred to the amplitude (mV) | mean 0.00, sigma 1.68, -5.24 to +4.60 | mean -0.02, sigma 1.31, -4.12 to +3.78 |
| Hold difference at equal amplitudes over the gain (mV) | mean -0.07, sigma 1.58, -4.89 to +4.39 | mean -0.06, sigma 1.26, -3.96 to +3.62 |
| Conversion gain at 89 mV (mV/mV) | 2.08 to 2.20 | 3.55 to 3.79 |

The detector is the one with 7.2 pF coupling and the longer undriven device (doc/notes/detector-offset-spread.md). The row det_offset_spread of that configuration, 1.5 mV sigma from the plan's random budget, is met at ss_cold and missed at ff_hot with 1.68 mV. In dB at 89 mV, 3 sigma is 0.49 dB at ff_hot and 0.38 dB at ss_cold. Five attempts to bring ff_hot under 1.5 mV, none kept beyond the first, are in doc/notes/detector-offset-spread.md. The means are those of the 200 run logs; signoff prints the sigma and the range.

Records of the earlier detectors, 200 seeds each:

| Detector | Offset sigma at ff_hot (mV) | At ss_cold (mV) |
|---|---|---|
| First circuit, full det bench, bias block on the schematic | 2.35 | not run |
| 2.4 pF coupling, both pair devices at L = 0.5 um, extracted bias block | 2.17 | 1.61 |
| 7.2 pF coupling, undriven device at L = 1 um behind its source filter (this checkout) | 1.68 | 1.31 |

## S21 against code

`make sweep` at tt (1.8 V, 25 C), with the detectors on as after DONE:

| Codes | Gain (dB) |
|---|---|
| 0 to 7 | 9.85, 10.51, 11.09, 11.60, 12.05, 12.46, 12.83, 13.16 |
| 8 to 15 | 13.47, 13.75, 14.01, 14.25, 14.47, 14.67, 14.86, 15.04 |
| 16 to 23 | 15.21, 15.36, 15.51, 15.65, 15.78, 15.90, 16.02, 16.13 |
| 24 to 31 | 16.23, 16.33, 16.43, 16.52, 16.60, 16.69, 16.76, 16.84 |

The gain spans 6.99 dB. The largest code at or under 14 dB is 9 (13.75 dB, 14.01 dB at code 10), so the DAC reaches 3.90 dB below and 3.09 dB above it, against about 4 dB either side in the specification's description. The step there is 0.26 dB, near its 0.25 dB. Steps run from 0.66 dB at code 0 to 0.07 dB at code 31, because the DAC is affine in current and the gain saturates with it. cal at tt finds code 10, because it balances at -25 dBm, where the gain is 0.03 dB lower.

## Interstage match against L_M and C_M

`make interstage-sweep` holds code 01001 with the half-LSB leg on (the current stays within 0.1% over the grid) and steps L_M (Q = 10) and C_M at tt, ss_cold and ff_hot, printing gain, noise figure (290 K source, noiseless load) and S11 at 2.44 GHz.

At every corner the gain rises as C_M falls, and NF falls with it; gain rises with L_M while S11 degrades. Selected points (gain, NF and S11 in dB at 2.44 GHz, drawn core extracted):

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| first core: 1.7 nH, 0.43 pF | 13.48, 2.79, -15.8 | 14.03, 2.20, -15.9 | 12.59, 3.28, -14.7 |
| chosen: 1.7 nH, 0.1 pF | 13.97, 2.60, -12.6 | 14.39, 2.05, -13.1 | 13.16, 3.06, -11.4 |
| 3.0 nH, 0.2 pF, best with S11 at most -10 dB at tt and ss_cold | 14.41, 2.59, -10.7 | 14.97, 2.04, -10.3 | 13.40, 3.06, -10.6 |
| best gain: 3.6 nH, no C_M | 14.72, 2.49, -7.9 | 15.22, 1.96, -7.7 | 13.71, 2.95, -7.7 |

The run was repeated after C_O went to 16 um. At ff_hot the best point with S11 at most -10 dB is 2.4 nH with 0.1 pF, 0.01 dB above 3.0 nH with 0.2 pF. doc/notes/interstage-match.md gives the choice. The supply current at code 01001 is 2.13 mA at tt, 2.00 mA at ss_cold and 2.33 mA at ff_hot.

## Merged DAC legs

`make leg-mismatch` (tools/merged_leg_mismatch.py) draws 300 legs of 16 units of 1 x 2.5 um at tt with the kit's mismatch on, at 0.75 V gate and 0.9 V drain, seed 11:

| Form | Mean current (uA) | Current sigma (%) |
|---|---|---|
| 16 separate units | 26.935 | 0.693 +- 0.028 |
| one instance, m = 16, mult = 16 | 26.919 | 0.676 +- 0.028 |
| one instance, nf = 16, w = 16 | 26.910 | 0.516 +- 0.021 |

The form with m and mult keeps the sigma of the units; the form with nf is 26% low, because the kit scales its mismatch with 7/w.

## CPU of one cal run

One cal run at tt (`signoff sim signoff/kuro.toml cal --corner tt --samples 0`) of this checkout and of the first circuit (the last commit before the corners work, in a second clone) were run once side by side, each on its own core, with the rest of the machine idle. The first circuit took 222.5 s of user CPU, this checkout 103.3 s, a ratio of 0.46. This checkout's run includes the extracted lna_core and lna_bias through their merged netlists. The same pair of runs before the detector change, with six other cores busy, gave 253.2 s and 119.0 s, a ratio of 0.47.

## Model records

`make model-record` runs the model bench (`signoff sim signoff/kuro.toml model`) and the compression deck (`signoff sim tools/records.toml compression`, benches/compression.sp) at tt, ss_cold and ff_hot, and then tools/model_record.py with seed 20261224. The model (kuro/model.py) takes every device, passive and detector value from the block runs of its bench at the corner, and the inductors from its own table at Q = 10 unless a row says otherwise. The compression deck runs kuro_analog with the detectors on at each code, HALF low, for 150 ns at the -25 dBm tone and again at -45 dBm, and takes each gain from the RMS over the last 100 periods, as cal does. These records were made on this checkout.

The model bench at the three corners (from `make check`, transistor figures after the slash):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest gain error over the 32 codes (dB) | 0.027 | 0.035 | 0.016 |
| Gain at code 0 (dB) | 9.87 / 9.85 | 10.31 / 10.28 | 9.14 / 9.13 |
| Gain at code 31 (dB) | 16.86 / 16.84 | 17.26 / 17.23 | 15.89 / 15.87 |
| Code found, M1's cubic term at the tone | 9 | 8 | 13 |
| Calibrated gain, HALF on (dB) | 13.91 / 13.88 | 14.05 / 14.02 | 13.92 / 13.91 |
| NF at that code (dB) | 2.60 / 2.60 | 2.10 / 2.11 | 2.84 / 2.85 |
| S11 at that code (dB) | -12.7 / -12.7 | -13.3 / -13.3 | -11.5 / -11.5 |

The model's search ends one code below cal's at every corner (cal found 10, 9 and 14). The balance lies within 0.04 dB of the gain at cal's code there, and the model takes the rectifiers' load at small signal. A scratch run of the detector at large signal raised the balance by 0.02 to 0.04 dB, which is about what the code needs.

Calibrated gain over 10,000 draws a corner. Each draw takes the detector chain's offset referred to the amplitude (sigma 1.68 mV at tt and ff_hot, 1.31 mV at ss_cold, from the det-mismatch records; tt has no record of its own) and each DAC leg's error (2.77% a unit of 1 x 2.5 um, from the leg-mismatch record). The search compares the gains at the tone, which are the model's small-signal gains less the compression deck's compression at each code:

| Corner | Code with no mismatch | Mean (dB) | Sigma (dB) | Range (dB) | Within 13 to 15 dB |
|---|---|---|---|---|---|
| tt | 9 | 14.02 | 0.19 | 13.31 to 14.62 | 100% |
| ss_cold | 8 | 14.05 | 0.16 | 13.46 to 14.59 | 100% |
| ff_hot | 13 | 14.01 | 0.18 | 13.33 to 14.73 | 100% |

Gain and NF against the Q of all four inductors, with the loop searching again at each Q (code found, calibrated gain in dB, NF in dB):

| Q | tt | ss_cold | ff_hot |
|---|---|---|---|
| 5 | 31, 13.87, 2.94 | 27, 14.08, 2.44 | 31, 12.81, 3.41 |
| 6 | 22, 14.01, 2.80 | 18, 14.01, 2.34 | 31, 13.79, 3.09 |
| 7 | 17, 14.08, 2.70 | 14, 14.07, 2.25 | 24, 13.95, 2.97 |
| 8 | 13, 13.97, 2.66 | 11, 14.01, 2.19 | 19, 13.98, 2.91 |
| 10 | 9, 13.91, 2.60 | 8, 14.05, 2.10 | 13, 13.92, 2.84 |
| 12 | 7, 13.92, 2.54 | 6, 13.98, 2.05 | 10, 13.90, 2.80 |
| 15 | 5, 13.85, 2.51 | 5, 14.18, 1.96 | 8, 14.03, 2.73 |
| 20 | 4, 14.08, 2.42 | 3, 13.94, 1.95 | 6, 14.09, 2.69 |

At ff_hot the DAC runs out of reach below Q = 7: code 31 gives 12.81 dB at Q = 5, under the 13 dB of the calibrated-gain row, and 13.79 dB at Q = 6. The inductors must keep Q of at least 7 there. The full table, every Q from 5 to 20 with the gain and NF at the Q = 10 code as well, is in build/records/model/record.txt.

Linearity against code (IIP3 from M1's cubic term in dBm, input power at which D2 reaches M2's headroom in dBm, compression at -25 dBm from the model and from the compression deck in dB):

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | -6.7 / -8.9 / -0.127 / -0.116 | -7.7 / -9.4 / -0.161 / -0.177 | -5.0 / -8.3 / -0.087 / -0.052 |
| 4 | -4.8 / -11.0 / -0.081 / -0.025 | -5.5 / -11.5 / -0.097 / -0.051 | -3.3 / -10.3 / -0.057 / 0.008 |
| 8 | -3.1 / -12.3 / -0.054 / 0.012 | -3.5 / -12.8 / -0.060 / 0.001 | -1.7 / -11.6 / -0.039 / 0.031 |
| 12 | -1.4 / -13.3 / -0.036 / 0.026 | -1.6 / -13.7 / -0.038 / 0.020 | -0.2 / -12.5 / -0.027 / 0.040 |
| 16 | 0.3 / -14.0 / -0.024 / 0.030 | 0.4 / -14.4 / -0.024 / 0.025 | 1.2 / -13.2 / -0.020 / 0.041 |
| 20 | 2.0 / -14.5 / -0.016 / 0.029 | 2.6 / -14.9 / -0.014 / 0.024 | 2.6 / -13.7 / -0.014 / 0.040 |
| 24 | 3.8 / -14.9 / -0.011 / 0.026 | 5.1 / -15.3 / -0.008 / 0.020 | 4.0 / -14.0 / -0.010 / 0.037 |
| 28 | 5.8 / -15.2 / -0.007 / 0.022 | 8.4 / -15.6 / -0.004 / 0.015 | 5.4 / -14.3 / -0.007 / 0.034 |
| 31 | 7.5 / -15.4 / -0.005 / 0.018 | 12.7 / -15.9 / -0.001 / 0.011 | 6.6 / -14.5 / -0.006 / 0.032 |

M1's cubic term expands the gain at every code, so the cubic alone has no 1 dB point, and the model's P1dB is the input at which D2 swings down to M2's source plus 0.1 V. The model and the transistors agree on the expansion at the low codes (0.13 dB against 0.12 dB at code 0, tt), but above code 7 the whole circuit compresses slightly (up to 0.04 dB) where M1 alone still expands, so the model misses a compressive term of 0.02 to 0.07 dB at the tone there. The calibrated-gain draws above therefore take the compression deck's figures, not the model's. The model leaves out M2's distortion, the second-order products through L_E and the rectifier's own load, and it was not fitted. Against the transistors' two-tone run (iip3 bench, tt, calibrated code 10): the model gives -2.2 dBm at code 10 and the transistors -0.58 dBm.

## Gate-level SAR in the loop

`make cal-gates` runs the cal bench at tt with the SAR as kit cells (build/sar/kuro_sar_gates.spice, written by Yosys from rtl/kuro_sar.sv with flow/gates.tcl) in place of d_cosim, through tools/gates.toml. One run, on the commit that added the gate-level SAR (the same circuit and benches as this checkout), took 887 s of user CPU with other runs on the machine:

| Figure | Kit cells | d_cosim (make check) |
|---|---|---|
| Code found | 10 | 10 |
| Calibrated gain (dB) | 14.04 | 14.05 |
| First strobe after EN (us) | 0.35 | 0.45 |
| DONE after EN (us) | 1.25 | 1.35 |
| VCAS error at the first strobe (%) | 0.0095 | 0.0094 |

The kit cells take the short first pulse of the gated clock and d_cosim does not (doc/notes/first-clock-pulse-in-d-cosim.md), so the earliest first strobe at tt is the one of this record.
