# Detector offset spread

The 200-seed det_offset record gave 2.17 mV sigma of the offset referred to the amplitude at ff_hot, which put the calibrated-gain budget at 0.94 dB at ff with res and cap high at -40 C, against 0.9 dB. The random budget of the plan is 1.5 mV (row det_offset_spread of tools/det_mismatch.toml).

## Cause

The plan referred a threshold step of a rectifier device to the amplitude 1.4 times. Scratch runs of the det bench circuit with one threshold stepped by 1 mV gave 2.42 times at ff_hot, because the pair runs at a gm/Id of 21 /V there (nVt of 48 mV) and the 89 mV tone is only 1.6 nVt at the gate. The 2.4 pF coupling capacitor also passed only 86% of the amplitude to the gate. A tail or R_D ratio error moves the hold by the drop across R_D, so it refers to the amplitude as I_B over dI_B/dA whatever R_D is, about 1.9 mV for each 1% at ff_hot.

The kit's continuous models vary only the threshold of nfet_01v8 (3.36 mV um over the root of the area) and the sheet resistance of res_high_po. The same scratch runs, each term times the kit's sigma, split the old detector's 2.20 mV at ff_hot into 1.67 mV from the four rectifier devices, 1.25 mV from the tail ratio (26 units a tail in lna_bias), 0.44 mV from R_D and 0.52 mV from the comparator. Those runs are not committed.

## Fix

- XCC from 2.4 to 7.2 pF, so 95% of the amplitude reaches the gate and every term refers to the amplitude less.
- XMB at L = 1 um (220 um2). At 89 mV it carries 29% of the tail current instead of 40%, so a tail or R_D ratio error refers to the amplitude about 10% less.
- XMB's source is fed through 250 ohm with its own 2.5 pF, and XCB (now 1 pF) ties the undriven gate to that node. Without the filter, the channel charge of the longer XMB put about 1.9 mV pp of RF on the hold at ff_hot. The filter degenerates XMB a little, so the conversion gain at ff_hot stays where it was (2.14 against 2.13 mV/mV).
- XC1 from 7.4 to 20 pF, because XCC is most of the load that XC1 steps VB against, and the TOP driver from 24 to 48 um.

XMA keeps 110 um2. A wider XMA loads RFOUT more and lowers the coupling and the gain, which cancels what its area gains.

## Result

The det bench on the schematic detector with the extracted bias block (`signoff sim signoff/kuro.toml det --corner C --samples 0`):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Conversion gain at 89 mV (mV/mV) | 2.85 | 3.66 | 2.14 |
| Hold ripple (mV pp) | 0.143 | 0.119 | 0.194 |
| Offset, no mismatch (mV) | -0.010 | -0.008 | -0.010 |

A scratch AC run of one rectifier at tt gave an input load of 0.48 pF in parallel with 1.6 kohm at 2.44 GHz, against 0.42 pF with 2.0 kohm before. Both rectifiers carry the same load, and the calibration tap makes the loop balance independent of it. cal at tt calibrated code 9 with 14.06 dB and a residual settling of 0.14 mV at the hold.

The 200-seed records (`make det-mismatch`, doc/recorded_runs.md) gave 1.68 mV sigma at ff_hot and 1.31 mV at ss_cold, against 2.17 and 1.61 mV before. The calibrated-gain budget is now at most 0.79 dB at every corner and crossing (`make tables`), with the detectors kept on after DONE (doc/notes/detector-load-after-done.md). The 1.5 mV of the plan was still missed at ff_hot with that detector.

## Split after the fix

Scratch runs of the det_offset deck at ff_hot (extracted bias block, `signoff sim tools/det_mismatch.toml det_offset --corner ff_hot --samples 0` with one change on the OUT side at a time) gave the offset's shift for a 1 mV threshold step of one device or a 1% step of R_D. Each is multiplied by the kit's sigma, 3.36 mV um over the root of the area times the kit's own width and length factor on the draw (1.26 for the 1 um tail units, 1.08 for XMA, 1.03 for XMB), and by the root of 2 for the two sides. The runs are not committed.

| Term | Shift | Sigma of one side | Pair, referred to the amplitude (mV) | Share of the variance |
|---|---|---|---|---|
| XMA, 110 um2 | 2.02 mV/mV | 0.35 mV | 0.99 | 40% |
| Tail, 26 units of 1 x 2.5 um | 1.15 mV/mV | 0.52 mV | 0.85 | 29% |
| XMB, 220 um2 | 1.99 mV/mV | 0.23 mV | 0.65 | 17% |
| Comparator | | | 0.47 | 9% |
| R_D, 150 um2 | 1.37 mV/% | 0.17% | 0.32 | 4% |

The comparator's term is the sigma of the offset less the hold offset over 40 seeds of the same deck (`--samples 40`), which gave 1.65 mV for the offset and 1.60 mV for the hold offset alone. The sum of the table is 1.56 mV, 7% under the 200-seed 1.68 mV.

XMA is the largest term, and it is also the RF load on RFOUT and CALREF. Tail units of 2 x 5 um (four times the area at the same W/L, where the kit's width factor falls to 1.09) would take the tail term to 0.37 mV and the sum to about 1.38 mV, or about 1.48 mV scaled by the 7% above, which would leave no margin. Neither that nor a larger XMA has been drawn or run.

## Larger rectifier devices

Three more changes to the pair were run with the det bench (`signoff sim signoff/kuro.toml det`, no mismatch, extracted bias block), each against the rows det_gain (at least 2 mV/mV) and det_ripple (at most 0.3 mV). None was kept.

| Change | Conversion gain (mV/mV) | Hold ripple (mV pp) |
|---|---|---|
| This checkout | 2.85 (tt), 3.66 (ss_cold), 2.14 (ff_hot) | 0.143, 0.119, 0.194 |
| XMA at L = 1 um, 220 um2 | 2.46, 3.13, 1.83 | 0.280, 0.231, 0.376 |
| XMA 440 um wide at L = 0.5 um, 220 um2 | 1.84 (tt), 1.34 (ff_hot) | 0.228, 0.301 |
| Both devices twice as wide (XMA 220 um2, XMB 440 um2) | 2.57 (tt), 1.87 (ff_hot) | 0.336, 0.451 |

A larger XMA takes a larger share of the tail at the same gate drive, so less of the tail's change reaches XMB's drain, and its channel charge carries more RF to the common source. Widening XMB as well restores the current split, but the hold then carries twice the drain capacitance and the source filter twice the current. The pair therefore stays at 110 and 220 um2, and the tail ratio is the term left to reduce.

## Larger tail units

Each tail was then drawn as 26 units of 2 x 5 um, the reference unit's W/L at four times its area (a branch of this checkout, not kept). `make layout` and `signoff run signoff/kuro_core.toml` passed, and the cell grew from 121.6 x 54.0 to 149.6 x 55.0 um.

- The tail term at ff_hot, from a 1 mV threshold step on the OUT tail with the mismatch models off, fell from 0.86 to 0.37 mV. With the other terms of the split above, the sum is about 1.36 mV, or 1.46 mV with the 7% of the table. 40 seeds of the det_offset deck at ff_hot gave 1.30 mV sigma, where 40 seeds are good to about 20%.
- The det bench stayed within its rows: conversion gain 3.27 (tt), 4.55 (ss_cold) and 2.28 (ff_hot) mV/mV, ripple at most 0.198 mV.
- The wider unit no longer tracks the 1 x 2.5 um reference, so the tail current moved by +20% (tt), +35% (ss_cold) and +8% (ff_hot).
- cal at ss_cold missed hold_settling with 8.37 mV against 1 mV. The tails put 653 um2 of gate on IREF instead of 263 um2, and a scratch start-up run of the bias block showed the tails still 13% low 250 ns after IREF turned on.

The change was therefore not kept at that point. Large tails need their own gate bias that settles within the two wait cycles.

## Tails on their own gate bias

The sixth attempt keeps the tails of 26 units of 2 x 5 um and gives them a gate of their own, VTAIL. A 13-finger device of the reference unit's size on IREF (26 uA) feeds a 1:2 PMOS mirror from VDD_SWITCHED into a diode of 26 tail units, so each tail copies the diode at every corner. IREF carries about 165 um2 of gate instead of 263 um2, and both new nodes are clamped in power-down. The cell grew from 121.6 x 54.0 to 149.6 x 62.9 um, and `make layout` and `signoff run signoff/kuro_core.toml` passed.

- 40 seeds of the det_offset deck at ff_hot gave 1.28 mV sigma, against 1.65 mV for the same seeds of the old detector.
- cal met hold_settling at the three locked corners, but missed it at ff with res and cap high (1.16 mV hot, 1.10 mV cold). doc/notes/hold-settling-with-tail-bias.md gives the runs and the fix in the detector's gate feed, which the figures below include.
- The tail current is 51.1 uA at tt, 48.0 uA at ss_cold and 53.0 uA at ff_hot (det bench).
- The 200-seed records (`make det-mismatch`) gave 1.37 mV sigma at ff_hot and 1.05 mV at ss_cold, so det_offset_spread is met at both. The worst calibrated-gain budget over the corners and crossings fell from 0.79 to 0.68 dB (`make tables`).
