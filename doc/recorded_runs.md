# Recorded runs outside CI

Runs too long for CI are made by make targets and their results are kept here.

## Detector mismatch at ff_hot

`make det-mismatch` runs the det bench at ff_hot (ff, 1.98 V, 85 C, res and cap low) for 200 fixed mismatch seeds through tools/det_mismatch.toml, schematic. Both rectifiers, the comparator and the bias block's tails are transistors, and the kit's mismatch models are on.

| Figure | Nominal | 200 seeds |
|---|---|---|
| Offset referred to the amplitude (mV) | -0.005 | mean -0.03, sigma 2.35, -6.57 to +5.43 |
| Hold difference at equal amplitudes, over the gain (mV) | 0.001 | sigma 2.22, -6.39 to +6.12 |
| Conversion gain at 89 mV (mV/mV) | 2.13 | 2.07 to 2.19 |
| Hold ripple (mV peak to peak) | 0.127 | 0.120 to 0.140 |
| Both tails (uA) | 99.3 | 95.8 to 102.2 |
| Comparator resolves 0.5 mV either side of the threshold | yes | yes in all 200 |

The row det_offset_spread of that configuration, 1.5 mV sigma from the plan's random budget, is missed: 2.35 mV. The rectifier pairs give most of it (hold difference 2.22 mV sigma), because a pair offset refers to the amplitude 2.1 times at 89 mV, not the 1.4 times of the plan. 3 sigma is 7.0 mV, or 0.66 dB of gain at 89 mV, which leaves 0.34 dB of the 1 dB limit for quantisation (half a step, up to 0.2 dB at ss_cold) and the smaller errors. The 24 seeds of cal_gain in CI stayed from 13.50 to 14.14 dB.
