# Recorded runs outside CI

Runs too long for CI are made by make targets, and their results are kept here, misses too. Each writes its logs under build/records/. All of them simulate lna_core and lna_bias from their extracted layout (merged netlists of `make layout`) and the other blocks from their schematics, on this checkout.

## Crossings

`make crossings` runs the shortest bench of each block (sweep for the LNA and the DAC, det for the rectifiers and the comparator, pd for power-down, interstage for the match) and the whole loop (cal, and rf with its own search) once at ss_cold and at five crossings defined in tools/crossings.toml, without mismatch. pd runs at 85 C at every crossing, as its row asks.

| Corner | Process | Supply (V) | Temperature (C) | Res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ss_rclow_hot | ss | 1.62 | 85 | low |
| ss_rclow_cold | ss | 1.62 | -40 | low |
| ff_rchigh_hot | ff | 1.98 | 85 | high |
| ff_rchigh_cold | ff | 1.98 | -40 | high |

LNA and loop (cal and rf each run their own search):

| Corner | Code 0 / 31 (dB) | Code found | Calibrated gain (dB) | Settle (us) | Power (mW) | S21 / S11 / NF (dB) | Least mu |
|---|---|---|---|---|---|---|---|
| ss_cold | 10.80 / 17.65 | 7 | 14.13 | 1.30 | 2.95 | 14.21 / -12.9 / 2.15 | 1.099 |
| ff_hot_1v62 | 8.46 / 15.26 | 18 | 14.11 | 1.39 | 5.00 | 14.08 / -10.9 / 2.74 | 1.110 |
| ss_rclow_hot | 8.08 / 16.29 | 14 | 14.06 | 1.30 | 4.06 | 14.04 / -12.2 / 3.18 | 1.112 |
| ss_rclow_cold | 10.28 / 16.94 | 8 | 13.93 | 1.29 | 3.10 | 13.92 / -12.0 / 2.19 | 1.118 |
| ff_rchigh_hot | 9.77 / 16.68 | 11 | 14.17 | 1.40 | 4.99 | 14.22 / -11.5 / 2.82 | 1.093 |
| ff_rchigh_cold | 12.51 / 18.00 | 3 | 14.10 | 1.40 | 3.28 | 14.16 / -10.7 / 2.02 | 1.098 |

Blocks:

| Corner | Hold residual at the strobes (mV) | Detector gain (mV/mV) | Hold ripple (mV) | Offset, no mismatch (mV) | Power-down at 85 C (uA) | Match gain / NF (dB) |
|---|---|---|---|---|---|---|
| ss_cold | 0.35 | 3.83 | 0.070 | -0.011 | 0.003 | 1.05 / -0.025 |
| ff_hot_1v62 | 0.04 | 2.04 | 0.052 | -0.001 | 0.013 | 0.64 / -0.026 |
| ss_rclow_hot | 0.27 | 2.01 | 0.181 | -0.001 | 0.003 | 0.89 / -0.057 |
| ss_rclow_cold | 0.36 | 2.76 | 0.290 | -0.002 | 0.003 | 0.95 / -0.035 |
| ff_rchigh_hot | 0.65 | 3.00 | 0.279 | -0.011 | 0.014 | 0.79 / -0.009 |
| ff_rchigh_cold | 0.71 | 4.04 | 0.242 | -0.012 | 0.014 | 0.92 / -0.005 |

Every block works and every row of signoff/kuro.toml that these benches feed is met at every crossing, so no crossing is kept as a row beyond reach_code31_low_supply. The misses met on the way, each mended at the cause:

- Before the DAC and output load were changed (doc/notes/dac-range.md), code 31 gave 14.2 dB fast and hot at 1.62 V and code 0 gave 14.2 dB at ff with res and cap high at -40 C. The first is now the project row reach_code31_low_supply (sweep at ff_hot and 1.62 V). The second involves the passives' corner, which signoff's `at` cannot set (it only sets parameters), so it is held by this record.
- After that change, cal at ss_cold missed hold_settling with 1.05 mV (doc/notes/hold-settling-at-ss-cold.md); R_B was cut to 3.5 kohm.
- The hold ripple comes within 0.01 to 0.06 mV of its 0.3 mV row at ss_rclow_cold, ff_rchigh_hot and ff_rchigh_cold, against 0.13 mV at the worst locked corner.

## Calibration budget

The whole worst error of the calibrated gain at each corner and crossing is the sum of four terms: 3 sigma of the detector chain's offset referred to the amplitude, times 0.0975 dB/mV at 89.1 mV; half the largest DAC step within one code of the calibrated code, which the half-LSB leg leaves at most; the residual settling of the holds at the strobes (cal's hold_settle_mv over the detector's conversion gain); and the compression between the -25 dBm balance and the -45 dBm figure that cal measures. The offset sigma is the larger of the ff_hot and ss_cold records below, since no other corner has a long mismatch record. The calibrated code, residual and compression come from the cal runs (crossings from `make crossings`, tt and ff_hot from `signoff sim signoff/kuro.toml cal --samples 0`), and the steps from the sweep bench (`make sweep`, `make crossings`).

| Corner | Code found | 3 sigma of the offset (dB) | Half the largest step used (dB) | Residual settling (dB) | Compression (dB) | Worst total (dB) | Nominal calibrated gain (dB) |
|---|---|---|---|---|---|---|---|
| tt | 9 | 0.63 | 0.14 | 0.002 | 0.020 | 0.79 | 14.11 |
| ff_hot | 15 | 0.63 | 0.08 | 0.007 | 0.046 | 0.77 | 14.21 |
| ss_cold | 7 | 0.63 | 0.16 | 0.009 | 0.020 | 0.83 | 14.13 |
| ff_hot_1v62 | 18 | 0.63 | 0.07 | 0.002 | 0.050 | 0.76 | 14.11 |
| ss_rclow_hot | 14 | 0.63 | 0.11 | 0.013 | 0.016 | 0.78 | 14.06 |
| ss_rclow_cold | 8 | 0.63 | 0.15 | 0.013 | 0.029 | 0.82 | 13.93 |
| ff_rchigh_hot | 11 | 0.63 | 0.12 | 0.021 | 0.033 | 0.81 | 14.17 |
| ff_rchigh_cold | 3 | 0.63 | 0.21 | 0.017 | 0.085 | 0.94 | 14.10 |

The total stays under the 0.9 dB that the review set at every corner and crossing but ff_rchigh_cold, where it is 0.94 dB: the largest step used there (0.42 dB from code 2 to 3) and the compression (0.085 dB) add to an offset term of 0.63 dB. The offset term uses 2.17 mV, the ff_hot sigma; with the ss_cold sigma of 1.61 mV it would be 0.47 dB at that cold corner, but no record at ff_rchigh_cold exists. The remedy the review names, larger rectifier pairs with the RFOUT load and the hold time constant kept equal on both sides, is not done yet, so the budget stands on signoff/pending as det_offset_budget. The calibrated gain itself, with its 24 mismatch seeds in CI, stayed from 13.76 to 14.49 dB.

The nominal calibrated gains lie 0.07 dB below to 0.21 dB above 14 dB, within the quantisation and the half-LSB leg, since the calibration tap (doc/notes/calibration-tap.md) took out the 0.25 dB that the REF rectifier's load had cost.

## Detector mismatch

`make det-mismatch` runs the det_offset bench for 200 fixed mismatch seeds at ff_hot and at ss_cold through tools/det_mismatch.toml. det_offset is the det bench cut to what the offset needs: the holds at 80, 89 and 98 mV for the conversion gain and the hold difference, then eight halvings of the OUT amplitude with one strobe each, all at 20 ps steps. Both rectifiers, the comparator and the extracted bias block's tails are transistors, with the kit's mismatch models on.

| Figure | ff_hot (ff, 1.98 V, 85 C, res and cap low) | ss_cold (ss, 1.62 V, -40 C, res and cap high) |
|---|---|---|
| Offset referred to the amplitude (mV) | mean -0.27, sigma 2.17, -6.03 to +5.84 | mean -0.19, sigma 1.61, -4.19 to +4.40 |
| Hold difference at equal amplitudes over the gain (mV) | mean -0.23, sigma 2.14, -5.35 to +5.96 | mean -0.17, sigma 1.61, -3.89 to +4.51 |
| Conversion gain at 89 mV (mV/mV) | 2.08 to 2.18 | 3.71 to 3.95 |

The row det_offset_spread of that configuration, 1.5 mV sigma from the plan's random budget, is missed at both corners. The rectifier pairs give almost all of it (the hold difference alone has nearly the whole sigma), and the comparator little. In dB at 89 mV, 3 sigma is 0.63 dB at ff_hot and 0.47 dB at ss_cold.

The earlier record of the first circuit (full det bench, 200 seeds at ff_hot) gave 2.35 mV sigma of the offset, -6.57 to +5.43 mV.

## S21 against code

`make sweep` at tt (1.8 V, 25 C):

| Codes | Gain (dB) |
|---|---|
| 0 to 7 | 10.13, 10.79, 11.36, 11.87, 12.32, 12.73, 13.09, 13.43 |
| 8 to 15 | 13.73, 14.01, 14.26, 14.50, 14.71, 14.92, 15.10, 15.28 |
| 16 to 23 | 15.44, 15.60, 15.74, 15.88, 16.01, 16.13, 16.24, 16.35 |
| 24 to 31 | 16.45, 16.55, 16.64, 16.73, 16.81, 16.89, 16.97, 17.04 |

The gain spans 6.91 dB. The search ends at code 8 (13.73 dB, 14.01 dB at code 9), so the DAC reaches 3.60 dB below and 3.31 dB above the calibrated code, against about 4 dB either side in the specification's description. The step there is 0.28 dB, near its 0.25 dB. Steps run from 0.65 dB at code 0 to 0.07 dB at code 31, because the DAC is affine in current and the gain saturates with it.

## Interstage match against L_M and C_M

`make interstage-sweep` holds code 01001 with the half-LSB leg on (the current stays within 0.1% over the grid) and steps L_M (Q = 10) and C_M at tt, ss_cold and ff_hot, printing gain, noise figure (290 K source, noiseless load) and S11 at 2.44 GHz.

At every corner the gain rises as C_M falls, and NF falls with it; gain rises with L_M while S11 degrades. Selected points (gain, NF and S11 in dB at 2.44 GHz, drawn core extracted):

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| first core: 1.7 nH, 0.43 pF | 13.60, 2.78, -15.9 | 14.36, 2.19, -16.2 | 12.39, 3.28, -14.5 |
| chosen: 1.7 nH, 0.1 pF | 14.14, 2.60, -12.3 | 14.78, 2.05, -13.1 | 12.96, 3.06, -10.9 |
| best with S11 at most -10 dB: 3.0 nH, 0.2 pF | 14.46, 2.59, -10.7 | 15.26, 2.04, -10.5 | 13.11, 3.06, -10.2 |
| best gain: 3.6 nH, no C_M | 14.79, 2.49, -7.8 | 15.54, 1.96, -7.8 | 13.40, 2.95, -7.4 |

doc/notes/interstage-match.md gives the choice. The supply current at code 01001 is 2.13 mA at tt, 2.00 mA at ss_cold and 2.33 mA at ff_hot.

## Merged DAC legs

`make leg-mismatch` (tools/merged_leg_mismatch.py) draws 300 legs of 16 units of 1 x 2.5 um at tt with the kit's mismatch on, at 0.75 V gate and 0.9 V drain, seed 11:

| Form | Mean current (uA) | Current sigma (%) |
|---|---|---|
| 16 separate units | 26.935 | 0.693 +- 0.028 |
| one instance, m = 16, mult = 16 | 26.919 | 0.676 +- 0.028 |
| one instance, nf = 16, w = 16 | 26.910 | 0.516 +- 0.021 |

The form with m and mult keeps the sigma of the units; the form with nf is 26% low, because the kit scales its mismatch with 7/w.

## CPU of one cal run

One cal run at tt (`signoff sim signoff/kuro.toml cal --corner tt --samples 0`) of this checkout and of the first circuit (the last commit before this work, in a second clone) were run once side by side, each on its own core with the other six cores busy. The first circuit took 253.2 s of user CPU, this checkout 119.0 s, a ratio of 0.47. This checkout's run includes the extracted lna_core and lna_bias through their merged netlists.
