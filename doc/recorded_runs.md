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

LNA and loop, on commit 2d9051f (the L-match with the trim bank at TRIM = 100; cal and rf each run their own search at 7.1 ps, and cal's gain comes from its 4 ps window run; the detectors stay on after DONE, so S21, S11 and NF are taken with them on):

| Corner | Code 0 / 31 (dB) | Code found | Calibrated gain (dB) | Settle (us) | Power (mW) | S21 / S11 / NF (dB) | Least mu |
|---|---|---|---|---|---|---|---|
| tt | 9.05 / 16.90 | 11 | 14.11 | 0.76 | 4.23 | 14.11 / -11.4 / 2.82 | 1.164 |
| ff_hot | 7.88 / 15.75 | 16 | 14.02 | 0.96 | 5.68 | 14.02 / -10.8 / 3.10 | 1.177 |
| ss_cold | 9.91 / 17.38 | 9 | 14.23 | 0.86 | 3.47 | 14.24 / -11.0 / 2.29 | 1.153 |
| ff_hot_1v62 | 7.75 / 15.34 | 18 | 13.99 | 0.76 | 4.98 | 13.99 / -11.4 / 3.04 | 1.173 |
| ss_rclow_hot | 7.65 / 16.69 | 13 | 13.92 | 0.68 | 4.09 | 13.92 / -13.0 / 3.51 | 1.175 |
| ss_rclow_cold | 10.14 / 17.23 | 8 | 14.03 | 0.87 | 3.31 | 14.03 / -12.6 / 2.42 | 1.180 |
| ff_rchigh_hot | 7.76 / 16.07 | 16 | 14.18 | 0.96 | 5.70 | 14.18 / -10.0 / 3.01 | 1.147 |
| ff_rchigh_cold | 10.84 / 17.24 | 7 | 14.18 | 1.17 | 3.94 | 14.19 / -9.4 / 2.17 | 1.154 |

Blocks (interstage holds the detectors off, because it judges the LNA alone):

| Corner | Hold residual at the strobes (mV) | Detector gain (mV/mV) | Hold ripple (mV) | Offset, no mismatch (mV) | Power-down at 85 C (uA) | Match gain / NF (dB) |
|---|---|---|---|---|---|---|
| tt | 0.36 | 2.87 | 0.146 | -0.012 | 0.008 | 1.35 / -0.060 |
| ff_hot | 0.23 | 2.20 | 0.218 | -0.011 | 0.038 | 1.00 / -0.052 |
| ss_cold | 0.62 | 3.60 | 0.112 | -0.012 | 0.003 | 1.65 / -0.056 |
| ff_hot_1v62 | 0.07 | 2.11 | 0.234 | 0.000 | 0.032 | 0.94 / -0.057 |
| ss_rclow_hot | 0.20 | 2.08 | 0.213 | 0.001 | 0.003 | 1.36 / -0.124 |
| ss_rclow_cold | 0.23 | 2.72 | 0.269 | -0.012 | 0.003 | 1.40 / -0.069 |
| ff_rchigh_hot | 0.34 | 2.95 | 0.084 | -0.011 | 0.038 | 1.21 / -0.031 |
| ff_rchigh_cold | 1.00 | 3.77 | 0.108 | -0.013 | 0.038 | 1.33 / -0.013 |

Every block works at every corner and crossing, and every row of signoff/kuro.toml that these benches feed is met, with one exception: the stretch row on S11 (at most -10 dB) gives -9.45 dB fast with res and cap high at -40 C and -10.0 dB at 85 C, against -12.0 and -12.9 dB on commit e5f299c, before the L-match. The locked -8 dB holds there. At L_M = 3.0 nH no shunt capacitance meets both that S11 and the interstage_noise row at those two crossings, and 2.2 nH would, at 0.14 to 0.28 dB less gain (doc/notes/interstage-trim.md). The miss stands in signoff/pending. The misses met on the way, each mended at the cause:

- Before the DAC and output load were changed (doc/notes/dac-range.md), code 31 gave 14.2 dB fast and hot at 1.62 V and code 0 gave 14.2 dB at ff with res and cap high at -40 C. The first is now the project row reach_code31_low_supply (sweep at ff_hot and 1.62 V). The second involves the passives' corner, which signoff's `at` cannot set (it only sets parameters), so it is held by this record.
- After that change, cal at ss_cold missed hold_settling with 1.05 mV (doc/notes/hold-settling-at-ss-cold.md); R_B was cut to 3.5 kohm.
- With the larger detector coupling capacitor, the loop calibrated 14.06 to 14.34 dB, because the gain rose when the detectors turned off at DONE (doc/notes/detector-load-after-done.md). With the detectors kept on and C_O still at 15 um, code 31 gave 14.96 dB at ff_hot and 1.62 V, which missed reach_code31 and reach_code31_low_supply. C_O went to 16 um, which gives 15.32 dB there.
- With the detector tails on their own gate bias (doc/notes/detector-offset-spread.md), cal missed hold_settling at ff with res and cap high, with 1.16 mV hot and 1.10 mV cold (doc/notes/hold-settling-with-tail-bias.md). The rectifiers' gate feed resistors were halved and XCT doubled. After both changes the loop balanced one code higher there, and the gain at code 31 fast and hot at 1.62 V was 15.19 dB against 15.32 dB before.
- With the gate resistance estimates in every RF bench, code 31 fast and hot at 1.62 V fell to 14.91 dB. R_C went from 4.6 to 7.5 squares (doc/notes/gate-resistance.md), and the cascoded DAC sum and PMOS mirror of the supply-step fix (doc/notes/supply-step.md) raised it to 15.73 dB.
- The hold ripple comes within 0.03 mV of its 0.3 mV row at ss with res and cap low at -40 C, against 0.22 mV at the worst locked corner. The hold residual at the strobes is 0.998 mV, against its 1 mV row, at ff with res and cap high at -40 C, where the loop now balances at code 7 (0.83 mV at code 6 on commit e5f299c), the crossing closest to a row.

## Calibration budget

The whole worst error of the calibrated gain at each corner and crossing is the sum of four terms: 3 sigma of the detector chain's offset and of the noise at the strobe (an estimate, below), in quadrature, referred to the amplitude, times 0.0975 dB/mV at 89.1 mV; half the largest DAC step within one code of the code found, which the half-LSB leg leaves at most; the residual settling of the holds at the strobes (cal's hold_settle_mv over the detector's conversion gain); and the compression between the -25 dBm balance and the -45 dBm figure that cal measures. The offset sigma is the larger of the ff_hot and ss_cold records below, since no other corner has a long mismatch record. The code, residual and compression come from the cal runs of `make crossings`, and the steps from its sweep runs.

| Corner | Code found | 3 sigma of the offset and noise (dB) | Half the largest step used (dB) | Residual settling (dB) | Compression (dB) | Worst total (dB) | Nominal calibrated gain (dB) |
|---|---|---|---|---|---|---|---|
| tt | 11 | 0.43 | 0.13 | 0.012 | 0.080 | 0.66 | 14.11 |
| ff_hot | 16 | 0.43 | 0.09 | 0.010 | 0.071 | 0.61 | 14.02 |
| ss_cold | 9 | 0.43 | 0.15 | 0.017 | 0.106 | 0.71 | 14.23 |
| ff_hot_1v62 | 18 | 0.43 | 0.08 | 0.003 | 0.069 | 0.58 | 13.99 |
| ss_rclow_hot | 13 | 0.43 | 0.13 | 0.009 | 0.042 | 0.62 | 13.92 |
| ss_rclow_cold | 8 | 0.43 | 0.15 | 0.008 | 0.075 | 0.67 | 14.03 |
| ff_rchigh_hot | 16 | 0.43 | 0.10 | 0.011 | 0.084 | 0.63 | 14.18 |
| ff_rchigh_cold | 7 | 0.43 | 0.16 | 0.026 | 0.204 | 0.82 | 14.18 |

The table is `make tables` on commit 2d9051f, from the records of `make crossings` on that commit and of `make det-mismatch` (1.42 mV at ff_hot, 1.11 mV at ss_cold) and `make det-noise` (0.41 mV at ff_hot, the largest) on commit e5f299c, whose detectors and detector tails this checkout keeps unchanged. The worst total is 0.82 dB, at ff with res and cap high at -40 C, where the compression (0.204 dB at code 7, against 0.100 dB at code 6 before the L-match) and the largest step used (0.32 dB) add to the random term of 0.43 dB. Every corner and crossing is under the 0.9 dB that the review set. The nominal calibrated gains lie from 0.08 dB below to 0.23 dB above 14 dB, within the quantisation and the half-LSB leg.

### Noise at the strobe, an estimate

The table above holds no noise, and ngspice's devices make none in a transient, so the noise of the rectifiers and the comparator at each strobe (review finding T13) is an estimate from .noise. `make det-noise` runs benches/det_noise.sp through tools/records.toml at tt, ss_cold and ff_hot, and its post script (kuro/detnoise.py) sums the parts:

- Rectifiers. Both det_rect instances with their lna_bias tails are linearised at the 89 mV balance. .noise sees no RF, so a DC current between the two gates of each pair puts its hold where a transient of the same deck with 89 mV at both inputs puts it (within 0.01 mV in these runs), and both devices carry their mean current there. In weak inversion their channel noise follows the current, so the mean current stands for the RF-driven one. The noise of HOLD_OUT minus HOLD_REF is integrated from 1 kHz to 10 GHz, which holds the hold's whole bandwidth (the part below 1 MHz is under 2%), and is divided by the conversion gain from the same deck.
- Comparator. A second sa_comp has CLK high, both inputs at the balance hold and its drains and latch nodes held at the drain voltage halfway through a transient decision, so that only the input pair conducts. Its input-referred density is averaged over the integration time, from the drains falling through VDD after the strobe's kick until a latch node falls to 0.9 VDD, which weights it by sinc^2(pi f T).
- Left out: the latch's noise after the integration, and the LNA's own noise around 2.44 GHz that the OUT rectifier mixes down. By hand, kT F G at RFOUT over a 50 MHz hold bandwidth gives about 0.03 mV of amplitude noise.

| Corner | Conversion gain (mV/mV) | Integration time (ns) | Hold difference (mV rms) | Comparator input (mV rms) | Sigma referred to the amplitude (mV) | Sigma (dB) |
|---|---|---|---|---|---|---|
| tt | 2.87 | 1.56 | 0.77 | 0.27 | 0.28 | 0.028 |
| ss_cold | 3.60 | 2.05 | 0.68 | 0.20 | 0.20 | 0.019 |
| ff_hot | 2.20 | 1.24 | 0.83 | 0.33 | 0.41 | 0.040 |

The rectifiers give most of it, with a hold difference of 92 to 97 nV per root hertz at 10 MHz, flat up to the hold's pole. The deck does not split that among the devices. Each run took about 40 s of CPU.

The noise is random from strobe to strobe and independent of the mismatch, so it adds in quadrature to the offset sigma. tools/calibration_budget.py reads the records of `make det-noise`, takes the largest sigma (0.41 mV at ff_hot) for every row, as it takes the larger offset record, and prints one column for 3 sigma of both, as in the table above.

## Detector mismatch

`make det-mismatch` runs the det_offset bench for 200 fixed mismatch seeds at ff_hot and at ss_cold through tools/det_mismatch.toml. det_offset is the det bench cut to what the offset needs: the holds at 80, 89 and 98 mV for the conversion gain and the hold difference, then eight halvings of the OUT amplitude with one strobe each, all at 20 ps steps. Both rectifiers, the comparator and the extracted bias block's tails are transistors, with the kit's mismatch models on. The table is from commit e5f299c.

| Figure | ff_hot (ff, 1.98 V, 85 C, res and cap low) | ss_cold (ss, 1.62 V, -40 C, res and cap high) |
|---|---|---|
| Offset referred to the amplitude (mV) | mean 0.15, sigma 1.42, -4.34 to +3.99 | mean 0.10, sigma 1.11, -3.18 to +3.21 |
| Hold difference at equal amplitudes over the gain (mV) | mean 0.12, sigma 1.34, -3.59 to +3.88 | mean 0.08, sigma 1.09, -2.93 to +3.09 |
| Conversion gain at 89 mV (mV/mV) | 2.12 to 2.28 | 3.43 to 3.78 |

The detector is the one with 7.2 pF coupling, the longer undriven device, and tails of 26 units of 2 x 5 um on a gate bias of their own (doc/notes/detector-offset-spread.md). The row det_offset_spread of that configuration, 1.5 mV sigma from the plan's random budget, is met at both corners. In dB at 89 mV, 3 sigma is 0.42 dB at ff_hot and 0.33 dB at ss_cold. Six attempts are recorded in that note, and the first and the sixth are kept. The means are those of the 200 run logs; signoff prints the sigma and the range. CI does not run this row, because the two records took 48 minutes on eight cores with another run beside them, 348 core-minutes of user CPU, so a change to the detector, its bias or the comparator needs `make det-mismatch` again.

Records of the earlier detectors, 200 seeds each:

| Detector | Offset sigma at ff_hot (mV) | At ss_cold (mV) |
|---|---|---|
| First circuit, full det bench, bias block on the schematic | 2.35 | not run |
| 2.4 pF coupling, both pair devices at L = 0.5 um, extracted bias block | 2.17 | 1.61 |
| 7.2 pF coupling, undriven device at L = 1 um behind its source filter, tails of 1 x 2.5 um units on IREF | 1.68 | 1.31 |
| The same with tails of 2 x 5 um units on their own gate bias (commit 113eae6) | 1.37 | 1.05 |
| The same with the cascoded DAC sum and PMOS mirror of the supply-step fix (commit e5f299c) | 1.42 | 1.11 |

## S21 against code

`make sweep` at tt (1.8 V, 25 C), with the detectors on as after DONE, on commit e5f299c:

| Codes | Gain (dB) |
|---|---|
| 0 to 7 | 9.69, 10.37, 10.98, 11.51, 11.98, 12.41, 12.79, 13.14 |
| 8 to 15 | 13.46, 13.75, 14.02, 14.27, 14.51, 14.72, 14.93, 15.12 |
| 16 to 23 | 15.29, 15.46, 15.62, 15.77, 15.92, 16.05, 16.18, 16.30 |
| 24 to 31 | 16.42, 16.53, 16.64, 16.74, 16.84, 16.94, 17.03, 17.11 |

The gain spans 7.42 dB. The largest code at or under 14 dB is 9 (13.75 dB, 14.02 dB at code 10), so the DAC reaches 4.06 dB below and 3.36 dB above it, against about 4 dB either side in the specification's description. The step there is 0.27 dB. Steps run from 0.68 dB at code 0 to 0.08 dB at code 31, because the DAC is affine in current and the gain saturates with it. cal at tt finds code 10, where the search's tone gain and the half-LSB leg put the balance. Against the curve of commit 113eae6 (9.72 to 16.71 dB), the gate resistance took about 0.3 dB from every code, R_C of 7.5 squares gave about 0.4 dB back, and the cascoded DAC sum widened the span by 0.4 dB.

## Interstage match against L_M and C_M

`make interstage-sweep` runs benches/interstage_impedance.sp and benches/interstage_sweep.sp at tt, ss_cold and ff_hot on commit a5163aa, at the code that cal finds at each corner (tt 10, ss_cold 8, ff_hot 15) with the half-LSB leg and the detectors on. The supply current is the same at every point (2.19, 1.97 and 2.76 mA). The sweep steps L_M (Q = 10) from 1.7 to 6.0 nH and the MIM at D1 from 0 to 0.9 pF, solves L_B for zero input reactance at 2.44 GHz at each point with C_B at 1.9 pF, and prints gain at 2.44 GHz, worst S11 from 2.40 to 2.48 GHz, least mu from 0.1 to 10 GHz and NF (290 K source, noiseless ports), with the gain and NF without the match (C_M out, L_M shorted) at the same L_B. doc/notes/interstage-match.md has the impedances and the choice.

Gain at 2.44 GHz (dB), L_M down, MIM across, drawn core extracted:

| Corner, L_M | no MIM | 0.05 pF | 0.1 pF | 0.15 pF | 0.2 pF | 0.25 pF | 0.3 pF | 0.45 pF | 0.6 pF | 0.9 pF |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.7 nH | 13.53 | 13.48 | 13.42 | 13.35 | 13.27 | 13.19 | 13.10 | 12.79 | 12.43 | 11.64 |
| tt, 2.5 nH | 13.91 | 13.88 | 13.83 | 13.76 | 13.69 | 13.61 | 13.51 | 13.17 | 12.77 | 11.84 |
| tt, 3.0 nH | 14.11 | 14.07 | 14.03 | 13.96 | 13.89 | 13.79 | 13.69 | 13.31 | 12.85 | 11.80 |
| tt, 3.5 nH | 14.26 | 14.23 | 14.18 | 14.11 | 14.02 | 13.92 | 13.80 | 13.36 | 12.83 | 11.63 |
| tt, 4.0 nH | 14.38 | 14.34 | 14.28 | 14.20 | 14.10 | 13.97 | 13.83 | 13.32 | 12.70 | 11.35 |
| tt, 4.5 nH | 14.45 | 14.40 | 14.33 | 14.23 | 14.10 | 13.96 | 13.79 | 13.19 | 12.48 | 10.97 |
| tt, 5.0 nH | 14.48 | 14.41 | 14.32 | 14.20 | 14.05 | 13.87 | 13.67 | 12.97 | 12.17 | 10.52 |
| tt, 5.5 nH | 14.46 | 14.38 | 14.26 | 14.11 | 13.93 | 13.72 | 13.48 | 12.67 | 11.78 | 10.02 |
| tt, 6.0 nH | 14.40 | 14.29 | 14.15 | 13.96 | 13.75 | 13.50 | 13.23 | 12.32 | 11.35 | 9.49 |
| ss_cold, 1.7 nH | 13.51 | 13.47 | 13.42 | 13.37 | 13.31 | 13.24 | 13.17 | 12.91 | 12.61 | 11.92 |
| ss_cold, 2.5 nH | 13.97 | 13.95 | 13.92 | 13.88 | 13.83 | 13.77 | 13.69 | 13.42 | 13.08 | 12.25 |
| ss_cold, 3.0 nH | 14.22 | 14.21 | 14.18 | 14.14 | 14.09 | 14.02 | 13.94 | 13.63 | 13.23 | 12.26 |
| ss_cold, 3.5 nH | 14.42 | 14.41 | 14.39 | 14.34 | 14.28 | 14.20 | 14.10 | 13.73 | 13.25 | 12.11 |
| ss_cold, 4.0 nH | 14.58 | 14.57 | 14.53 | 14.48 | 14.40 | 14.30 | 14.18 | 13.71 | 13.13 | 11.81 |
| ss_cold, 4.5 nH | 14.69 | 14.67 | 14.62 | 14.54 | 14.44 | 14.31 | 14.16 | 13.59 | 12.90 | 11.39 |
| ss_cold, 5.0 nH | 14.75 | 14.71 | 14.64 | 14.53 | 14.40 | 14.24 | 14.05 | 13.36 | 12.56 | 10.88 |
| ss_cold, 5.5 nH | 14.76 | 14.69 | 14.59 | 14.45 | 14.28 | 14.08 | 13.85 | 13.04 | 12.13 | 10.31 |
| ss_cold, 6.0 nH | 14.71 | 14.62 | 14.48 | 14.31 | 14.10 | 13.85 | 13.58 | 12.64 | 11.63 | 9.71 |
| ff_hot, 1.7 nH | 13.69 | 13.65 | 13.59 | 13.53 | 13.46 | 13.38 | 13.29 | 12.98 | 12.62 | 11.80 |
| ff_hot, 2.5 nH | 13.93 | 13.90 | 13.85 | 13.79 | 13.72 | 13.63 | 13.54 | 13.19 | 12.77 | 11.80 |
| ff_hot, 3.0 nH | 14.03 | 14.00 | 13.95 | 13.89 | 13.81 | 13.72 | 13.61 | 13.22 | 12.74 | 11.65 |
| ff_hot, 3.5 nH | 14.09 | 14.06 | 14.00 | 13.93 | 13.84 | 13.74 | 13.62 | 13.17 | 12.63 | 11.40 |
| ff_hot, 4.0 nH | 14.11 | 14.07 | 14.01 | 13.92 | 13.82 | 13.70 | 13.56 | 13.04 | 12.42 | 11.06 |
| ff_hot, 4.5 nH | 14.09 | 14.04 | 13.96 | 13.86 | 13.74 | 13.60 | 13.43 | 12.84 | 12.14 | 10.65 |
| ff_hot, 5.0 nH | 14.03 | 13.97 | 13.88 | 13.76 | 13.61 | 13.44 | 13.25 | 12.57 | 11.79 | 10.19 |
| ff_hot, 5.5 nH | 13.94 | 13.86 | 13.74 | 13.60 | 13.43 | 13.23 | 13.01 | 12.25 | 11.40 | 9.69 |
| ff_hot, 6.0 nH | 13.81 | 13.71 | 13.57 | 13.40 | 13.21 | 12.98 | 12.73 | 11.89 | 10.97 | 9.18 |

Worst S11 from 2.40 to 2.48 GHz (dB):

| Corner, L_M | no MIM | 0.05 pF | 0.1 pF | 0.15 pF | 0.2 pF | 0.25 pF | 0.3 pF | 0.45 pF | 0.6 pF | 0.9 pF |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.7 nH | -12.8 | -13.2 | -13.7 | -14.2 | -14.7 | -15.3 | -15.8 | -17.7 | -19.7 | -23.5 |
| tt, 2.5 nH | -10.9 | -11.4 | -11.9 | -12.4 | -13.0 | -13.6 | -14.2 | -16.4 | -18.8 | -24.2 |
| tt, 3.0 nH | -10.0 | -10.4 | -11.0 | -11.5 | -12.1 | -12.8 | -13.5 | -15.9 | -18.8 | -25.5 |
| tt, 3.5 nH | -9.1 | -9.6 | -10.2 | -10.8 | -11.5 | -12.2 | -13.0 | -15.8 | -19.2 | -27.6 |
| tt, 4.0 nH | -8.5 | -9.0 | -9.6 | -10.3 | -11.0 | -11.8 | -12.7 | -16.0 | -20.2 | -29.9 |
| tt, 4.5 nH | -7.9 | -8.5 | -9.1 | -9.9 | -10.7 | -11.7 | -12.7 | -16.5 | -21.6 | -30.0 |
| tt, 5.0 nH | -7.4 | -8.1 | -8.8 | -9.7 | -10.6 | -11.7 | -12.8 | -17.2 | -23.6 | -27.4 |
| tt, 5.5 nH | -7.1 | -7.8 | -8.6 | -9.6 | -10.6 | -11.8 | -13.2 | -18.4 | -26.4 | -24.8 |
| tt, 6.0 nH | -6.8 | -7.6 | -8.5 | -9.6 | -10.8 | -12.1 | -13.7 | -19.8 | -29.7 | -22.8 |
| ss_cold, 1.7 nH | -13.3 | -13.7 | -14.1 | -14.5 | -15.0 | -15.4 | -15.9 | -17.4 | -19.0 | -22.3 |
| ss_cold, 2.5 nH | -11.2 | -11.6 | -12.0 | -12.4 | -12.9 | -13.4 | -14.0 | -15.8 | -17.9 | -22.6 |
| ss_cold, 3.0 nH | -10.1 | -10.5 | -10.9 | -11.4 | -11.9 | -12.5 | -13.1 | -15.2 | -17.8 | -24.0 |
| ss_cold, 3.5 nH | -9.2 | -9.6 | -10.1 | -10.6 | -11.2 | -11.9 | -12.6 | -15.1 | -18.2 | -26.3 |
| ss_cold, 4.0 nH | -8.4 | -8.9 | -9.4 | -10.0 | -10.7 | -11.4 | -12.3 | -15.2 | -19.1 | -29.3 |
| ss_cold, 4.5 nH | -7.7 | -8.3 | -8.9 | -9.6 | -10.4 | -11.2 | -12.2 | -15.7 | -20.5 | -30.1 |
| ss_cold, 5.0 nH | -7.2 | -7.8 | -8.5 | -9.3 | -10.2 | -11.2 | -12.3 | -16.6 | -22.7 | -27.1 |
| ss_cold, 5.5 nH | -6.8 | -7.5 | -8.3 | -9.2 | -10.2 | -11.4 | -12.7 | -17.8 | -25.8 | -24.1 |
| ss_cold, 6.0 nH | -6.6 | -7.3 | -8.2 | -9.3 | -10.4 | -11.8 | -13.3 | -19.6 | -29.8 | -22.0 |
| ff_hot, 1.7 nH | -11.6 | -12.0 | -12.5 | -13.0 | -13.5 | -14.1 | -14.7 | -16.7 | -19.1 | -24.8 |
| ff_hot, 2.5 nH | -10.0 | -10.4 | -10.9 | -11.5 | -12.0 | -12.7 | -13.3 | -15.6 | -18.5 | -26.1 |
| ff_hot, 3.0 nH | -9.2 | -9.6 | -10.2 | -10.7 | -11.3 | -12.0 | -12.7 | -15.3 | -18.6 | -27.8 |
| ff_hot, 3.5 nH | -8.5 | -9.0 | -9.5 | -10.1 | -10.8 | -11.6 | -12.4 | -15.3 | -19.1 | -30.0 |
| ff_hot, 4.0 nH | -7.9 | -8.5 | -9.0 | -9.7 | -10.4 | -11.3 | -12.2 | -15.5 | -19.9 | -31.3 |
| ff_hot, 4.5 nH | -7.5 | -8.0 | -8.7 | -9.4 | -10.2 | -11.1 | -12.1 | -15.9 | -21.2 | -29.8 |
| ff_hot, 5.0 nH | -7.1 | -7.7 | -8.4 | -9.2 | -10.1 | -11.1 | -12.3 | -16.5 | -22.9 | -27.0 |
| ff_hot, 5.5 nH | -6.8 | -7.5 | -8.3 | -9.2 | -10.1 | -11.3 | -12.5 | -17.4 | -25.1 | -24.6 |
| ff_hot, 6.0 nH | -6.6 | -7.3 | -8.2 | -9.2 | -10.3 | -11.5 | -12.9 | -18.5 | -28.0 | -22.8 |

NF that the match adds at the same L_B (dB):

| Corner, L_M | no MIM | 0.05 pF | 0.1 pF | 0.15 pF | 0.2 pF | 0.25 pF | 0.3 pF | 0.45 pF | 0.6 pF | 0.9 pF |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.7 nH | -0.085 | -0.057 | -0.028 | +0.003 | +0.034 | +0.067 | +0.101 | +0.208 | +0.322 | +0.570 |
| tt, 2.5 nH | -0.118 | -0.092 | -0.065 | -0.037 | -0.008 | +0.022 | +0.054 | +0.153 | +0.261 | +0.495 |
| tt, 3.0 nH | -0.136 | -0.111 | -0.086 | -0.059 | -0.031 | -0.002 | +0.028 | +0.124 | +0.229 | +0.455 |
| tt, 3.5 nH | -0.152 | -0.128 | -0.104 | -0.078 | -0.052 | -0.024 | +0.006 | +0.099 | +0.200 | +0.421 |
| tt, 4.0 nH | -0.166 | -0.144 | -0.120 | -0.096 | -0.070 | -0.042 | -0.014 | +0.077 | +0.177 | +0.393 |
| tt, 4.5 nH | -0.178 | -0.157 | -0.135 | -0.111 | -0.085 | -0.059 | -0.031 | +0.059 | +0.157 | +0.371 |
| tt, 5.0 nH | -0.189 | -0.169 | -0.147 | -0.123 | -0.099 | -0.072 | -0.045 | +0.044 | +0.142 | +0.355 |
| tt, 5.5 nH | -0.199 | -0.179 | -0.157 | -0.134 | -0.109 | -0.084 | -0.056 | +0.033 | +0.131 | +0.345 |
| tt, 6.0 nH | -0.206 | -0.187 | -0.165 | -0.143 | -0.118 | -0.092 | -0.065 | +0.025 | +0.124 | +0.342 |
| ss_cold, 1.7 nH | -0.084 | -0.061 | -0.036 | -0.011 | +0.016 | +0.043 | +0.071 | +0.160 | +0.256 | +0.465 |
| ss_cold, 2.5 nH | -0.117 | -0.096 | -0.073 | -0.050 | -0.026 | -0.001 | +0.024 | +0.107 | +0.196 | +0.391 |
| ss_cold, 3.0 nH | -0.135 | -0.115 | -0.094 | -0.072 | -0.049 | -0.026 | -0.001 | +0.078 | +0.164 | +0.352 |
| ss_cold, 3.5 nH | -0.151 | -0.132 | -0.112 | -0.091 | -0.070 | -0.047 | -0.023 | +0.053 | +0.136 | +0.319 |
| ss_cold, 4.0 nH | -0.165 | -0.147 | -0.129 | -0.109 | -0.088 | -0.066 | -0.043 | +0.032 | +0.113 | +0.291 |
| ss_cold, 4.5 nH | -0.178 | -0.161 | -0.143 | -0.124 | -0.103 | -0.082 | -0.060 | +0.013 | +0.094 | +0.270 |
| ss_cold, 5.0 nH | -0.189 | -0.173 | -0.155 | -0.137 | -0.117 | -0.096 | -0.074 | -0.001 | +0.079 | +0.254 |
| ss_cold, 5.5 nH | -0.199 | -0.183 | -0.166 | -0.148 | -0.128 | -0.107 | -0.085 | -0.013 | +0.068 | +0.245 |
| ss_cold, 6.0 nH | -0.207 | -0.192 | -0.175 | -0.157 | -0.137 | -0.116 | -0.094 | -0.021 | +0.061 | +0.243 |
| ff_hot, 1.7 nH | -0.064 | -0.038 | -0.011 | +0.017 | +0.046 | +0.076 | +0.107 | +0.207 | +0.314 | +0.549 |
| ff_hot, 2.5 nH | -0.086 | -0.063 | -0.038 | -0.012 | +0.016 | +0.044 | +0.074 | +0.169 | +0.272 | +0.497 |
| ff_hot, 3.0 nH | -0.098 | -0.076 | -0.052 | -0.026 | +0.000 | +0.028 | +0.056 | +0.149 | +0.250 | +0.472 |
| ff_hot, 3.5 nH | -0.108 | -0.087 | -0.063 | -0.039 | -0.013 | +0.014 | +0.042 | +0.133 | +0.233 | +0.451 |
| ff_hot, 4.0 nH | -0.117 | -0.096 | -0.073 | -0.049 | -0.024 | +0.002 | +0.030 | +0.120 | +0.219 | +0.436 |
| ff_hot, 4.5 nH | -0.124 | -0.103 | -0.081 | -0.058 | -0.033 | -0.007 | +0.021 | +0.110 | +0.209 | +0.426 |
| ff_hot, 5.0 nH | -0.129 | -0.109 | -0.087 | -0.064 | -0.039 | -0.013 | +0.014 | +0.104 | +0.203 | +0.421 |
| ff_hot, 5.5 nH | -0.133 | -0.113 | -0.091 | -0.068 | -0.044 | -0.018 | +0.010 | +0.100 | +0.201 | +0.423 |
| ff_hot, 6.0 nH | -0.135 | -0.115 | -0.094 | -0.071 | -0.046 | -0.020 | +0.008 | +0.100 | +0.202 | +0.430 |

The least mu is 1.164 (tt), 1.153 (ss_cold) and 1.177 (ff_hot) at every point, at 0.1 GHz. Without the match and with L_B re-centred for it, the sweep gives 12.52 dB, 2.94 dB and -18.6 dB (tt), 12.33 dB, 2.41 dB and -20.1 dB (ss_cold) and 12.92 dB, 3.20 dB and -16.7 dB (ff_hot). At the chosen 3.0 nH and 0.15 pF the gain is 13.96, 14.14 and 13.89 dB, S11 -11.5, -11.4 and -10.7 dB and NF 2.86, 2.31 and 3.15 dB. The earlier record of this section, on a checkout before commit 113eae6 at code 01001 with L_B held at 7.0 nH, found 3.0 nH with 0.2 pF as the best point with S11 under -10 dB at tt and ss_cold, and is replaced by this one.

## Trim procedure

`make trim-procedure` on commit 7356375 (benches/trim.py through tools/trim.toml, extracted core, SAR in d_cosim): a whole search at every trim, the trim that the radio keeps, and what it buys against TRIM = 100.

| Condition | Codes found, TRIM 000 to 111 | Trim kept | Gain at the code found with 100, kept against 100 (dB) | Supply current at 14 dB, kept against 100 (mA) | NF at the code found, kept against 100 (dB) |
|---|---|---|---|---|---|
| ss_cold | 8 9 9 9 9 9 9 9 | 000 | +0.085 | -0.026 | +0.020 |
| ff_hot_1v62 (ff, 1.62 V, 85 C, res and cap low) | 18 18 18 18 18 18 18 18 | 100 | 0 | 0 | 0 |

The search's tone gain at ff_hot_1v62 ran from 14.00 dB at TRIM = 000 to 13.86 dB at 111, all at code 18. doc/notes/interstage-trim.md has the bank's placement and the earlier procedure run on the second cut's bank.

## Merged DAC legs

`make leg-mismatch` (tools/merged_leg_mismatch.py) draws 300 legs of 16 units of 1 x 2.5 um at tt with the kit's mismatch on, at 0.75 V gate and 0.9 V drain, seed 11:

| Form | Mean current (uA) | Current sigma (%) |
|---|---|---|
| 16 separate units | 26.935 | 0.693 +- 0.028 |
| one instance, m = 16, mult = 16 | 26.919 | 0.676 +- 0.028 |
| one instance, nf = 16, w = 16 | 26.910 | 0.516 +- 0.021 |

The form with m and mult keeps the sigma of the units, while the form with nf is 26% low, because the kit scales its mismatch with 7/w. The script simulates kit units alone, with none of the project's netlists. It was run again on this checkout (`make leg-mismatch`, 35 s of CPU) and gave the same figures to the last digit. tools/model_record.py takes the DAC unit's sigma from this record, the separate units' 0.693% times the root of 16, 2.77% a unit.

## Step of the calibration search

Whole searches of the cal bench (`signoff sim signoff/kuro.toml cal --corner C --samples 0`) with only the search's step changed in benches/cal.sp, on commit 6d4a309 (gate resistance, wire loads, R_C of 7.5 squares). gain_db is the 4 ps window run at the code found; the tone gain is the search's own, over the last 100 periods after DONE. doc/notes/transient-step.md has the earlier runs at round steps, which stopped ngspice.

| Step (ps) | tt code | tt gain_db (dB) | tt tone gain (dB) | ss_cold code | ss_cold gain_db (dB) | ss_cold tone gain (dB) |
|---|---|---|---|---|---|---|
| 20 | 10 | 14.073 | 13.946 | 10 | 14.327 | 14.170 |
| 9.7 | 10 | 14.073 | 14.024 | 9 | 14.080 | 14.035 |
| 7.7 | 10 | 14.073 | 14.034 | 9 | 14.080 | 14.047 |
| 7.1 | 10 | 14.073 | 14.036 | 9 | 14.080 | 14.051 |
| 4.9 | 10 | 14.073 | 14.043 | 9 | 14.080 | 14.060 |

From 4.9, 7.7 and 9.7 ps the tone gain falls as 0.00027 dB/ps2 (tt) and 0.00036 dB/ps2 (ss_cold), so the search at 7.1 ps balances 0.014 dB (tt) and 0.018 dB (ss_cold) below the true amplitude, and the search at 20 ps balanced 0.11 and 0.14 dB low, enough at ss_cold to keep one code more and calibrate 0.25 dB high. At ff_hot the 7.1 ps search found code 13 and gain_db 14.025 dB. The rf bench, on the same commit, gave S21 of 14.075 (tt, code 10), 14.082 (ss_cold, code 9) and 14.025 dB (ff_hot, code 13), within 0.002 dB of cal's gain_db at the same code.

## CPU of one cal run

One cal run at tt (`signoff sim signoff/kuro.toml cal --corner tt --samples 0`) of commit 77a747b (20 ps search, gain from the same run) and of commit 6d4a309 with the search at 7.1 ps and the 4 ps window run, in two clones, side by side on one core each with about five other cores busy: 99.8 s and 251.8 s of user CPU, a ratio of 2.52. The earlier record of this section, commit bfd1a6a against the first circuit, gave a ratio of 0.46 (103.3 s against 222.5 s).

## Intercept

The iip3 bench (benches/iip3.py) runs the cal bench's search (7.1 ps, SAR in d_cosim) and reads the code where DONE stays above half the supply through the last 100 periods. A second run holds kuro_analog at that code with the half-LSB leg on, as after DONE, and drives two tones at 2.43 and 2.45 GHz, -40 dBm each from the start and -30 dBm each from 250 ns, at a 4 ps step with no SAR events in it. Each level settles for 125 ns (150 ns for the first) and is read over the next 100 ns, one whole period of both tones and both IM3 products. The bench reports the lower of the two sides' intercepts at the lower level and refuses it where that side's IM3 product rises more than 0.3 dB/dB away from 3 dB/dB between the levels; both sides and both slopes are printed (review findings T2 and T3).

At tt on commit 6d4a309 with this bench (`signoff sim signoff/kuro.toml iip3 --corner tt --samples 0`, 283 s of user CPU): the lower side gave -2.91 dBm at -40 dBm and -2.90 dBm at -30 dBm with a slope of 2.99 dB/dB, and the upper side +7.62 and +3.30 dBm with a slope of 3.86 dB/dB. The bench of that run still refused on either side, and its report was changed to the rule above, so the figure it now prints is -2.91 dBm.

The single-deck bench that came before it ran the two tones in the search's own transient, on commit cd4926b (before the gate resistance and R_C of 7.5 squares):

| Step | Lower side at -40 / -30 dBm (dBm) | Upper side at -40 / -30 dBm (dBm) | IM3 slope, lower / upper (dB/dB) | Result | User CPU (s) |
|---|---|---|---|---|---|
| 8 ps | -3.20 / -2.64 | 2.85 / 5.05 | 2.89 / 2.56 | refused | 246 |
| 4 ps | -2.57 / -2.67 | 3.53 / 4.37 | 3.02 / 2.83 | -2.57 dBm | 470 |

The 4 ps run came from a copy of the deck in a scratch configuration, run once and not kept. At 6, 5, 3 and 2 ps the same copy stopped with "timestep too small" at a CLK edge (0.60, 0.55, 0.70 and 0.10 us), which is why the fine-step part now runs without the SAR. The step moved the intercept at -40 dBm by 0.62 dB from 8 to 4 ps and the one at -30 dBm by 0.03 dB; the products at -40 dBm lie 74 to 87 dB under the tones.

To find where the products are third order, a longer copy of the single deck (commit cd4926b) stepped the tones through six levels after one search, 250 ns a level, at 8 and at 4 ps (run once each, not kept). IM3 products in dBV at RFOUT, lower / upper, and the lower side's intercept:

| Tones (dBm) | IM3 at 8 ps | IM3 at 4 ps | Lower intercept at 4 ps (dBm) |
|---|---|---|---|
| -45 | -125.0 / -155.4 | -125.7 / -137.2 | -2.65 |
| -40 | -109.7 / -122.0 | -110.8 / -123.1 | -2.57 |
| -35 | -95.0 / -109.9 | -95.4 / -111.9 | -2.80 |
| -30 | -80.7 / -96.2 | -80.7 / -94.8 | -2.67 |
| -25 | -67.7 / -84.9 | -67.7 / -84.4 | -1.67 |
| -20 | -58.2 / -85.0 | -58.2 / -89.6 | 1.06 |

| Levels (dBm) | Slope at 8 ps, lower / upper | Slope at 4 ps, lower / upper |
|---|---|---|
| -45 to -35 | 2.99 / 4.55 | 3.03 / 2.53 |
| -40 to -30 | 2.89 / 2.58 | 3.02 / 2.82 |
| -35 to -25 | 2.73 / 2.51 | 2.77 / 2.75 |
| -30 to -20 | 2.25 / 1.12 | 2.24 / 0.52 |

- The lower product rises within 0.3 of 3 dB/dB for every pair up to -25 dBm at both steps, and its intercept stays within -2.8 to -2.6 dBm from -45 to -30 dBm at 4 ps. From -30 to -20 dBm it rises 2.24 dB/dB: with -20 dBm a tone, the two-tone peak is -14 dBm, near the model's input 1 dB point at code 10 (-12.8 dBm), so those products are no longer third order. The previous bench's -0.32 dBm came from that level.
- The upper product lies 11 to 17 dB under the lower one up to -25 dBm, and its rise from one 5 dB step to the next varies from 10 to 17 dB at 4 ps, while 8 and 4 ps still disagree on it by up to 18 dB at -45 dBm. Its slope is within 0.3 of 3 only from -40 to -30 dBm and from -35 to -25 dBm at 4 ps. A step under 4 ps, which would show whether the upper product settles, stopped at a CLK edge.
- The first 8 ps run of the bench used -30 and -20 dBm, and was refused with slopes of 2.25 and 1.11. Its levels were moved to -40 and -30 dBm for the reasons above.

## Model records

The model (kuro/model.py) builds every device from its operating point at each code and takes no admittance of the core from a simulation. The model bench's blocks run gives, at every code with HALF low and high, the bias current and ngspice's operating point of the extracted lna_core's XM1 and XM2, whose names hold in the merged netlist (gm, gds, gmbs and the intrinsic charge derivatives cgg, cgs, cgd, cdg, cdd, cds, csg, csd and css, with the junctions capbd and capbs). The overlaps are the kit's nfet_01v8 model card (cgso, cgdo, cgbo and cf, read with showmod) times the width, 126 fF each for M1's cgso and cgdo at tt. The card's sheet resistance times the instance's nrs and nrd gives the source and drain diffusion resistances outside the intrinsic device (0.127 ohm each for M1). The wiring capacitors and C_M are those of lna_core in $SIGNOFF_NETLIST (199 fF of wiring), the gate resistors are tools/draw_lna_core.py's gate_resistance() (2.267 and 3.048 ohm, checked against RG1 and RG2 of kuro_analog), and the wire loads between the blocks are kuro_analog's. The inductors stay in the model's own table, at the Q that signoff sets for the whole circuit (`--at inductor_q=N`, default 10).

The model bench at the three corners, commit c5477d4 (before the supply-step change to lna_bias) (`signoff sim signoff/kuro.toml model --corner CORNER --samples 0`), against kuro_analog's S21 at all 32 codes on the extracted core (transistor figures after the slash); the loop's own code and gain are from `signoff sim signoff/kuro.toml cal --corner CORNER --samples 0` on the same commit:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest gain error over the 32 codes (dB) | 0.0035 | 0.0033 | 0.0020 |
| Code of the largest error | 31 | 31 | 0 |
| Gain at code 0 (dB) | 9.809 / 9.806 | 10.088 / 10.085 | 9.285 / 9.283 |
| Gain at code 31 (dB) | 16.792 / 16.789 | 17.063 / 17.060 | 15.975 / 15.973 |
| Code found, M1's cubic term at the tone | 9 | 9 | 12 |
| Code found with the compression deck's figures (make model-record) | 10 | 9 | 13 |
| Code the cal transient found | 10 | 10 | 13 |
| Calibrated gain at the model's code, HALF on (dB) | 13.829 / 13.826 | 14.085 / 14.082 | 13.838 / 13.836 |
| Calibrated gain of the cal transient (dB) | 13.97 | 14.19 | 13.99 |
| NF at the model's code (dB) | 2.802 / 2.808 | 2.240 / 2.245 | 3.102 / 3.108 |
| S11 at the model's code (dB) | -14.15 / -14.15 | -14.70 / -14.69 | -12.82 / -12.82 |

The small-signal gains agree within 0.004 dB, which is what a linear model of the same BSIM4 derivatives should give once every element is placed. What the agreement tests is the accounting, so here is what each element is worth at tt, as the model's error against the transistors over the 32 codes with that element taken out (tools/model_elements.py on the tt run above, which make model-record also runs):

| Model | Error over the codes (dB) | Largest (dB) |
|---|---|---|
| As built | +0.003 to +0.003 | 0.003 |
| Without the overlaps | +2.713 to +2.859 | 2.859 |
| Without the junctions | +0.411 to +0.953 | 0.953 |
| Without lna_core's wiring | +0.557 to +0.608 | 0.608 |
| Without C_M | +0.031 to +0.255 | 0.255 |
| Without the gate resistors | +0.217 to +0.221 | 0.221 |
| Without kuro_analog's wire loads | +0.101 to +0.144 | 0.144 |
| Without the transcapacitance (cdg taken equal to cgd) | -0.126 to -0.086 | 0.126 |
| Without the diffusion resistances | +0.037 to +0.050 | 0.050 |

The device description is checked alone in tests/test_device.py: M1 of the lna_core schematic at its code-10 bias at tt (0.7199 V gate, 0.4679 V drain, 2.0 mV source, from the blocks run), its two-port Y at 2.44 GHz from ngspice's .ac against the model's Y from the operating point. Every entry agrees within 0.05%. Without the overlaps Y12 is off by 100%, Y11 by 42% and Y22 by 39%; without the junctions Y22 is off by 51%; without the diffusion resistances Y21 is off by 0.57%, which is the 0.05 dB of the last row above. The test holds every entry to 0.2%.

The model's search ends one code below the cal transient at every corner with M1's cubic term, and at ss_cold also with the compression deck's figures. Two things move it, both smaller than a code step at the balance. M1's cubic term expands the gain at the tone where the whole circuit compresses slightly above code 7 (linearity table below), and the cal transient's 20 ps step reads RFOUT 0.09 dB (tt) and 0.12 dB (ss_cold) low, so the loop balances on a gain that much higher than the small-signal balance that the model uses (third round of the design review, on the cal transient's time step). With the compression deck's figures the model finds cal's code at tt and ff_hot.

The planted faults of the model were run on scratch copies of that commit with the patch applied (`patch -p1 < tests/faults/NAME.patch`, then `signoff sim signoff/kuro.toml model --corner tt --samples 0`), not through signoff run's fault reruns:

| Slip | Model figure under it | Row |
|---|---|---|
| L_M at 0.17 nH in kuro_analog (model_lm_tenth) | gain error 0.96 dB | model_gain missed |
| C_O 1.6 um wide in lna_pass (model_co_tenth) | calibrated gain -3.25 dB at code 31 | model_cal_gain missed |
| Detector coupling capacitor 5.99 um wide in det_rect (not kept as a fault) | calibrated gain 13.86 dB at code 8, conversion gain 1.57 mV/mV | model_cal_gain met |

The detector slip is not a fault of the model's row, because both rectifiers are the same cell and the OUT tap copies CALREF's source resistance, so the loop balances at the same gain. It does show in the conversion gain, which the det bench's own row holds to at least 2 mV/mV.

We reran the two kept faults on commit ae6c74e (the L-match and the trim bank), on scratch copies of the worktree with the patch applied by `git apply`, and the same command. L_M at 0.3 nH in kuro_analog gives a gain error of 1.52 dB (model_gain missed), and C_O at a tenth gives a calibrated gain of -3.38 dB at code 31 (model_cal_gain missed). Before that commit the L_M patch no longer applied, because its context line still had lna_core without the TRIM ports, and its context now carries them.

`make model-record` runs the model bench and the compression deck (`signoff sim tools/records.toml compression`, benches/compression.sp) at tt, ss_cold and ff_hot, and then tools/model_record.py with seed 20261224. The compression deck runs kuro_analog with the detectors on at each code, HALF low, for 150 ns at the -25 dBm tone and again at -45 dBm, and takes each gain from the RMS over the last 100 periods, as cal does. On that commit the model bench and the compression deck were run corner by corner with the commands above and `signoff sim tools/records.toml compression --corner CORNER --samples 0`, and then `python3 tools/model_record.py --parts q,linearity` and `python3 tools/model_elements.py`. The calibrated-gain draws were not run: tools/model_record.py now reads the detector offset sigma from the det-mismatch records and the DAC unit sigma from the leg-mismatch record, and it stops with "missing record build/records/det_mismatch_ff_hot.txt" because make det-mismatch (about 260 core-minutes) was not run on that commit. The last draws, from an earlier checkout with the sigmas typed into the script (1.37 and 1.05 mV, 2.77% a unit), gave means of 14.02, 14.07 and 14.00 dB with every draw within 13 to 15 dB.

Gain and NF against the Q of all four inductors, with the loop searching again at each Q and the compression deck's figures (code found, calibrated gain in dB, NF in dB):

| Q | tt | ss_cold | ff_hot |
|---|---|---|---|
| 5 | 31, 13.76, 3.11 | 29, 14.04, 2.57 | 31, 12.81, 3.59 |
| 6 | 23, 14.01, 2.96 | 20, 14.06, 2.46 | 31, 13.81, 3.28 |
| 7 | 17, 13.99, 2.89 | 15, 14.02, 2.39 | 24, 14.00, 3.17 |
| 8 | 14, 14.07, 2.82 | 12, 14.00, 2.34 | 18, 13.92, 3.14 |
| 10 | 10, 14.08, 2.75 | 9, 14.09, 2.24 | 13, 14.03, 3.06 |
| 12 | 7, 13.85, 2.76 | 7, 14.06, 2.19 | 10, 14.03, 3.02 |
| 15 | 6, 14.13, 2.65 | 5, 13.93, 2.16 | 7, 13.91, 3.03 |
| 20 | 4, 14.02, 2.65 | 4, 14.10, 2.08 | 5, 13.94, 3.01 |

The record keeps the operating points of the Q = 10 runs and changes only the inductors' loss. In the circuit, ind_q10's series resistor also carries the DC of L_E, L_M and L_C, so a lower Q lowers M1's current at every code (3.78 to 3.53 mA at code 31, tt, for Q = 5). The transistors were run at two points with every inductor's Q set for the whole circuit (`make model-q`, which runs `signoff sim signoff/kuro.toml BENCH --corner CORNER --samples 0 --at inductor_q=Q` for the model, cal and rf benches):

| Run | Q = 5, tt | Q = 7, ff_hot |
|---|---|---|
| Transistors, cal transient: code, calibrated gain (dB) | 31, 13.41 | 25, 13.94 |
| Transistors, rf: code, S21 after DONE (dB), NF (dB) | 31, 13.47, 3.17 | 25, 13.97, 3.18 |
| Transistors, rf: S21 at code 31, HALF low (dB) | 13.43 | 14.41 |
| Model bench at that Q: code, calibrated gain (dB) | 31, 13.47 | 25, 13.97 |
| Model bench at that Q: largest gain error over the codes (dB) | 0.0024 | 0.0018 |
| Model record above (operating points of Q = 10): code, calibrated gain (dB) | 31, 13.76 | 24, 14.00 |

At Q = 5 and tt the DAC is out of reach: the loop ends at code 31 with 13.41 dB, 0.6 dB short of 14 dB, and the record is 0.35 dB optimistic there because it keeps the bias of Q = 10. At Q = 7 and ff_hot the loop calibrates at code 25, and the model bench at that Q finds the same code. In the record the loop reaches 14 dB with a code below 31 at every corner for Q of 7 and more (code 24 at ff_hot), and runs out of reach at Q = 6 at ff_hot (13.81 dB at code 31).

Linearity against code (IIP3 from M1's cubic term in dBm, input power at which D2 reaches M2's headroom in dBm, compression at -25 dBm from the model and from the compression deck in dB):

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | -6.4 / -9.0 / -0.119 / -0.105 | -7.5 / -9.3 / -0.152 / -0.164 | -4.7 / -8.6 / -0.081 / -0.043 |
| 4 | -4.5 / -11.1 / -0.076 / -0.018 | -5.3 / -11.3 / -0.091 / -0.043 | -2.9 / -10.6 / -0.053 / 0.014 |
| 8 | -2.7 / -12.4 / -0.050 / 0.017 | -3.3 / -12.7 / -0.057 / 0.006 | -1.3 / -11.9 / -0.036 / 0.036 |
| 12 | -1.0 / -13.3 / -0.034 / 0.031 | -1.3 / -13.6 / -0.036 / 0.025 | 0.2 / -12.8 / -0.025 / 0.044 |
| 16 | 0.6 / -14.0 / -0.023 / 0.034 | 0.7 / -14.3 / -0.023 / 0.030 | 1.6 / -13.4 / -0.018 / 0.046 |
| 20 | 2.3 / -14.5 / -0.015 / 0.034 | 2.8 / -14.8 / -0.014 / 0.029 | 3.0 / -13.9 / -0.013 / 0.045 |
| 24 | 4.1 / -14.9 / -0.010 / 0.031 | 5.3 / -15.2 / -0.008 / 0.026 | 4.4 / -14.3 / -0.009 / 0.043 |
| 28 | 6.1 / -15.3 / -0.006 / 0.027 | 8.6 / -15.5 / -0.004 / 0.021 | 5.8 / -14.6 / -0.007 / 0.040 |
| 31 | 7.8 / -15.5 / -0.004 / 0.025 | 12.9 / -15.8 / -0.001 / 0.017 | 7.0 / -14.8 / -0.005 / 0.038 |

M1's cubic term expands the gain at every code, so the cubic alone has no 1 dB point, and the model's P1dB is the input at which D2 swings down to M2's source plus 0.1 V. The model and the transistors agree on the expansion at the low codes (0.12 dB against 0.11 dB at code 0, tt), but above code 7 the whole circuit compresses slightly (up to 0.04 dB) where M1 alone still expands, so the model misses a compressive term of 0.02 to 0.07 dB at the tone there. The model leaves out M2's distortion, the second-order products through L_E and the rectifier's own load, and it was not fitted. Against the transistors' two-tone run (tt): the model gives -1.9 dBm at cal's code 10, and the transistors give -2.57 dBm on the lower side at -40 dBm tones with a 4 ps step, while the iip3 bench refuses its own 8 ps result (section Intercept). The transistor figure is from main's record and was not rerun here.

### Interstage trim in the model

The model takes the interstage trim as a parameter. After its usual part runs, the blocks run of the model bench sets the bench's TRIM sources to each of the eight codes and takes the admittance at 2.44 GHz of the whole shunt part of lna_core (the fixed MIM, the three slices with their switches and the wiring on the switch nodes), of each slice alone with its switch and its node's wiring, and of each MIM alone, all in one .ac run a code. This adds eight single-point .ac runs to the blocks run. The whole bench at tt took 54.7 s of user CPU on commit 92444bb against 54.1 s on commit 124b7bc, run side by side. The shunt at the middle code must equal the shunt part that the bench's own TRIM = 100 levels gave, or the bench stops. `Model.with_trim(code)` then puts the shunt of that code at D1, so gain, NF, S11 and the search follow the trim, and `with_trim(code, factor)` scales every MIM of the shunt by the factor. Slice k is taken as its MIM Y_k in series with the rest of the slice, Z_k = 1/Y_slice - 1/Y_k at the slice's switch state, so the scaled shunt is the measured one plus (f - 1) Y_fixed plus 1/(1/(f Y_k) + Z_k) - Y_slice for each slice.

Model bench on commit f81940c at the three corners (`make model-record`'s first step, `signoff sim signoff/kuro.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3`), extracted core with the trim bank of doc/notes/interstage-trim.md (third cut, L_B 7.0 nH). Each trim has its own search (M1's cubic term at the tone, as the bench's code figure), and NF and S11 are taken at that code with HALF on. The existing figures keep their meaning at TRIM 100, and the trim figures are new (code_trimXXX, cal_gain_trimXXX_db, gain_at_code_trimXXX_db, nf_trimXXX_db, s11_trimXXX_db, shunt_trimXXX_ff and trim_kept).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest gain error over the 32 codes, TRIM 100, HALF low / high (dB) | 0.0033 / 0.0034 | 0.0035 / 0.0035 | 0.0061 / 0.0059 |
| Calibrated gain at TRIM 100, model / transistors (dB) | 13.857 / 13.855 | 13.954 / 13.951 | 13.843 / 13.842 |
| Shunt part at TRIM 000, 100, 111 (fF) | 104.8, 161.0, 202.4 | 118.1, 183.7, 233.2 | 91.8, 139.9, 174.4 |
| Code found at TRIM 000, 100, 111 | 10, 10, 11 | 8, 8, 8 | 15, 15, 16 |
| Calibrated gain at TRIM 000, 100, 111 (dB) | 13.951, 13.857, 14.037 | 14.042, 13.954, 13.875 | 13.919, 13.843, 13.963 |
| Gain at the TRIM 100 code, HALF on, at TRIM 000, 100, 111 (dB) | 13.951, 13.857, 13.779 | 14.042, 13.954, 13.875 | 13.919, 13.843, 13.781 |
| NF at the code found, TRIM 000, 100, 111 (dB) | 2.834, 2.864, 2.830 | 2.304, 2.333, 2.356 | 3.116, 3.140, 3.111 |
| S11 at 2.44 GHz at the code found, TRIM 000, 100, 111 (dB) | -11.24, -11.85, -12.22 | -11.07, -11.66, -12.15 | -10.52, -11.08, -11.42 |
| Trim the radio would keep, from the codes at all eight trims | 011 | 100 | 010 |

Against the transistors at tt, on commit ae6c74e with the bank of the second cut (20 fF a step, L_B 6.6 nH), we ran the bench with kuro_analog at TRIM 000 and at TRIM 111 (`signoff sim signoff/kuro.toml model --corner tt --samples 0 --at trim=0`, and `--at trim=7`). With `--at trim=N` the block runs stay at TRIM 100, and the model that the transistors are compared with is `with_trim(N)` of those runs, so the figures test the trim table and not a block run at that code.

| TRIM | Largest gain error over the 32 codes, HALF low / high (dB) | Code found by the model | Calibrated gain, model / transistors at that code (dB) | NF, model / transistors (dB) | S11 at 2.44 GHz, model / transistors (dB) |
|---|---|---|---|---|---|
| 000 | 0.0043 / 0.0042 | 9 | 13.807 / 13.804 | 2.872 / 2.878 | -10.74 / -10.75 |
| 100 | 0.0033 / 0.0034 | 10 | 13.956 / 13.954 | 2.854 / 2.862 | -11.62 / -11.62 |
| 111 | 0.0036 / 0.0036 | 10 | 13.845 / 13.842 | 2.887 / 2.896 | -12.36 / -12.36 |

The MIM scaling was checked once against transistors at tt, also with the second cut's bank, on a scratch copy of commit ae6c74e whose four shunt MIMs (schematic and merged netlist) were drawn larger so that each has 1.11 times its typical capacitance by the kit's formula. The shunt from that copy's block runs is 71.3, 160.6 and 226.6 fF at TRIM 000, 100 and 111, and the model's 1.11 scaling of the nominal runs gives 71.4, 161.8 and 228.7 fF. The model is up to 0.9% high at the top codes, because the wiring from D1 to each switch node (1.3 to 4.8 fF) sits across the slice MIM and the model folds it into Z_k. The model scaled from the nominal runs against the copy's transistors gives a largest gain error over the 32 codes of 0.0027 dB at TRIM 100 and 0.0040 dB at TRIM 000 (copy run with `--at trim=0`), and the same code (10 and 9) with calibrated gains within 0.004 dB.

The record below takes a factor on every MIM of the shunt over the kit's spread. The kit's cap corners move the MIM's area capacitance by -11.1% and +11.6% (camimc), and with the perimeter term and the edge tolerance they move these small MIMs by -14 to -17% and +14 to +17% (XCS2 the least, XCS0 the most, by the kit's formula), so the factors run from 0.83 to 1.17. ss_cold and ff_hot already hold every MIM at the kit's high and low cap corner, so they are recorded at a factor of 1 only. Each trim has its own search with the compression deck's figures, which the record uses at every trim although that deck ran at TRIM 100. The fixed code is the code found at TRIM 100 with a factor of 1, and the gain there is with HALF on. "Best" is the trim with the most gain at the fixed code, and "kept" is the radio's choice (kuro/cal.py, kept_trim). The current is M1's drain current where the gain with HALF low crosses 14 dB between codes, from the model's operating points, not the supply current.

Runs on commit f81940c as above, then the compression deck (`signoff sim tools/records.toml compression --corner tt,ss_cold,ff_hot -j 3`) and `python3 tools/model_record.py --parts trim` on the same commit:

| Corner | MIM factor | Shunt at TRIM 100 (fF) | Codes found, TRIM 000 to 111 | Gain at the fixed code, TRIM 100 (dB) | Best trim, gain (dB) | Kept trim, gain (dB) | S11 at the fixed code, TRIM 100 / kept (dB) | M1 current at 14 dB, TRIM 100 / best / kept (mA) |
|---|---|---|---|---|---|---|---|---|
| tt, code 11 | 0.830 | 134.9 | 10 10 10 11 11 11 11 11 | 14.153 | 000, 14.216 | 001, 14.202 | -11.47 / -11.12 | 1.793 / 1.771 / 1.776 |
| tt | 0.890 | 144.1 | 10 10 11 11 11 11 11 11 | 14.139 | 000, 14.211 | 001, 14.194 | -11.56 / -11.18 | 1.797 / 1.773 / 1.779 |
| tt | 0.945 | 152.6 | 10 10 11 11 11 11 11 11 | 14.126 | 000, 14.206 | 001, 14.187 | -11.66 / -11.24 | 1.802 / 1.775 / 1.781 |
| tt | 1.000 | 161.0 | 10 10 11 11 11 11 11 11 | 14.112 | 000, 14.201 | 001, 14.180 | -11.75 / -11.29 | 1.806 / 1.777 / 1.784 |
| tt | 1.055 | 169.5 | 10 11 11 11 11 11 11 11 | 14.098 | 000, 14.196 | 000, 14.196 | -11.84 / -11.19 | 1.811 / 1.778 / 1.778 |
| tt | 1.110 | 177.9 | 10 11 11 11 11 11 11 11 | 14.083 | 000, 14.190 | 000, 14.190 | -11.94 / -11.24 | 1.817 / 1.780 / 1.780 |
| tt | 1.170 | 187.2 | 10 11 11 11 11 11 11 11 | 14.067 | 000, 14.185 | 000, 14.185 | -12.04 / -11.28 | 1.822 / 1.782 / 1.782 |
| ss_cold, code 9 | 1.000 | 183.7 | 8 8 8 9 9 9 9 9 | 14.240 | 000, 14.322 | 001, 14.303 | -11.54 / -11.11 | 1.564 / 1.539 / 1.545 |
| ff_hot, code 16 | 1.000 | 139.9 | 16 16 16 16 16 16 16 16 | 14.023 | 000, 14.096 | 100, 14.023 | -11.01 / -11.01 | 2.344 / 2.305 / 2.344 |

What the trim buys is small, as review finding U4 expected. Over the whole MIM spread at tt the gain at the fixed code with the middle trim moves by 0.09 dB (14.067 to 14.153 dB), and the kept trim holds it within 14.180 to 14.202 dB. The kept trim saves 0.9 to 2.2% of M1's current at 14 dB against the middle trim over that spread, and the best trim 1.2 to 2.2%.

The gain falls with the shunt over the whole range of the bank at every corner and every MIM factor, so the best trim is always TRIM 000. The trim does not centre a match in the sense of a gain peak. It moves along a slope that trades gain and current against S11 and the NF that the match adds, and the bank is placed so that both hold at every trim (doc/notes/interstage-trim.md). With the second cut's bank (commit ae6c74e) TRIM 000 gave -9.87 dB at ff_hot in the model, and the third cut's TRIM 000 gives -10.52 dB there, with -10.28 dB for the worst S11 from 2.40 to 2.48 GHz on transistors (the note's table).

The calibrated-gain draws of `make model-record` were not run, because they need the det-mismatch and leg-mismatch records, which were not made on this commit. The record's Q and linearity tables were printed by the same run but are not copied here, and the tables above them are still those of commit c5477d4.

## Gate-level SAR in the loop

`make cal-gates` runs the cal bench at tt with the SAR as kit cells (build/sar/kuro_sar_gates.spice, written by Yosys from rtl/kuro_sar.sv with flow/gates.tcl) in place of d_cosim, through tools/gates.toml. The table is from one run on commit 77a747b, with the search at 20 ps. On commit e5f299c, with the search at 7.1 ps, the run was stopped by signoff's 30-minute limit for a command while eight other runs shared the machine, so it was not rerun, and tools/gates.toml now allows 90 minutes:

| Figure | Kit cells | d_cosim (make check) |
|---|---|---|
| Code found | 10 | 10 |
| Calibrated gain (dB) | 13.92 | 13.92 |
| First strobe after EN (us) | 0.35 | 0.45 |
| DONE after EN (us) | 1.25 | 1.35 |
| Gain within 0.5 dB of final after EN (us) | 0.66 | 0.76 |
| VCAS error at the first strobe (%) | 0.0094 | 0.0092 |

The kit cells take the short first pulse of the gated clock and d_cosim does not (doc/notes/first-clock-pulse-in-d-cosim.md), so the earliest first strobe at tt is the one of this record.
