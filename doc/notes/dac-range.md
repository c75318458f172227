# DAC reach against the corner spread

The search holds 14 dB only if the gain at code 0 is below it and the gain at code 31 above it at every corner and crossing, with margin for the detector offset and the passives. We hold 1 dB each way: the gain at code 0 at most 13 dB and at code 31 at least 15 dB (project rows reach_code0 and reach_code31 on rf at the three corners, and reach_code31_low_supply on the sweep bench at ff_hot and 1.62 V).

## What the first DAC missed

The first DAC (ten base units, a 49.5 um output PMOS, R_C of 1.5 squares, C_O 13 um, L_C 7.68 nH) gave 14.4 dB at code 31 at ff_hot. The sweep bench (S21 at 2.44 GHz at all 32 codes, drawn core on schematic) at the crossings showed 14.2 dB at code 31 fast and hot at 1.62 V, and 14.2 dB at code 0 fast with res and cap high at -40 C. The spread between those two corners was 3.9 dB at code 31 and 5 dB at code 0.

- At ff and 85 C the gain saturates with current, so code 31 added 0.05 dB a step there, and more current would not have helped.
- At a fixed current, res low against res high moved the gain by 0.8 dB, and cap low against cap high by 1.35 dB at ff_hot. The output match was tuned below its peak, so the MIM spread moved the gain at first order.
- Temperature moved the gain at code 0 by 2.5 dB between -40 and 85 C, since gm/ID of M1 at low current follows the thermal voltage.

## Fix

- The output load is the lever where the gain saturates. R_C is 4.6 squares of res_high_po (about 1.4 kohm), and L_C (7.0 nH) and C_O (15 um, 16 um since the change below) were tuned for the best S22 at tt (-22 dB in the core bench), which also puts the gain at its peak against the MIM spread.
- The DAC is rescaled for a smaller LSB: ten base units and a 29.7 um output PMOS, so I(0) is 0.6 of the first design's and I_LSB the same fraction. The codes found now run from 4 to 17 over the corners and crossings, where the steps are 0.14 to 0.38 dB.
- When the detectors were kept on after DONE (doc/notes/detector-load-after-done.md), the OUT rectifier's load took about 0.15 dB from every code and code 31 fell to 14.96 dB at ff_hot and 1.62 V. C_O went from 15 to 16 um, which gave 15.32 dB there, 16.84 dB at tt, and 12.10 dB at code 0 at ff with res and cap high at -40 C. In a scratch sweep of C_O (14 to 17 um) and L_C (6.6 to 7.4 nH) at four corners, 17 um gave 0.08 dB more at code 31 at ff_hot and 1.62 V but 0.17 dB less at tt, further from the best S22 there, and L_C away from 7.0 nH gave no more than 0.05 dB. We kept 16 um.
- Extraction of the drawn core takes about 0.6 dB from every code (the wiring at D1 and G), so the reach was set with the drawn core in place.

- With the gate resistance estimates of the drawn core in every bench (doc/notes/gate-resistance.md), code 31 at ff_hot and 1.62 V fell to 14.91 dB. R_C went from 4.6 to 7.5 squares, and the cascoded DAC sum and PMOS mirror of the supply-step fix (doc/notes/supply-step.md) widened the DAC's span a little.

## Result

Figures from the sweep bench on the extracted core with the detectors on, as after DONE (`make crossings` on commit e5f299c). The column of the code where 14 dB is crossed gives the largest code at or under 14 dB.

| Corner | Code 0 (dB) | Code 31 (dB) | Code where 14 dB is crossed | Step there (dB) | Largest step (dB) |
|---|---|---|---|---|---|
| tt | 9.69 | 17.11 | 9 | 0.27 | 0.69 |
| ss_cold | 10.39 | 17.48 | 8 | 0.28 | 0.66 |
| ff_hot | 8.65 | 16.16 | 14 | 0.19 | 0.70 |
| ff_hot, 1.62 V | 8.50 | 15.73 | 16 | 0.16 | 0.68 |
| ss, res and cap low, 85 C | 8.43 | 16.87 | 12 | 0.25 | 0.77 |
| ss, res and cap low, -40 C | 10.68 | 17.42 | 7 | 0.29 | 0.64 |
| ff, res and cap high, 85 C | 8.49 | 16.38 | 13 | 0.22 | 0.71 |
| ff, res and cap high, -40 C | 11.32 | 17.63 | 5 | 0.33 | 0.61 |

At tt the gain spans 7.4 dB, and the largest steps sit at code 0, which no corner uses. The rf bench gives the codes 0 and 31 of the three locked corners in CI.

## After the interstage L-match

The L-match of doc/notes/interstage-match.md (L_M 3.0 nH, C_M 0.15 pF, L_B 6.6 nH) raised the gain at a fixed code by 0.3 to 0.9 dB. With the DAC as it was, the loop would take that gain as less current by itself, but the codes found fell to 5 at ss_cold and 7 at tt, where the steps are 0.32 to 0.37 dB, and the cold crossings, which found code 5 to 7 before, would land near code 2, where a step is about 0.5 dB. We narrowed the PMOS mirror's output fingers (MPOUT, MPSINK and MPOUTC) from 8.025 to 7.0 um, which scales I(0) and I_LSB by 0.87 together and brings the codes found back to where they were. The base units, the slot tables of the array and R_C are unchanged. Runs of `signoff sim signoff/kuro.toml sweep --corner C --at vdd=V` (S21 with HALF off and the detectors on, as during the search) on the extracted core, before and after the mirror change:

| Corner | Code 0 (dB) | Code 31 (dB) | Code where 14 dB is crossed | Step there (dB) | Largest step (dB) |
|---|---|---|---|---|---|
| tt, 8.025 um | 10.19 | 17.41 | 7 | 0.32 | 0.71 |
| ss_cold, 8.025 um | 11.06 | 17.91 | 5 | 0.37 | 0.68 |
| ff_hot, 8.025 um | 8.99 | 16.21 | 12 | 0.21 | 0.71 |
| ff_hot, 1.62 V, 8.025 um | 8.83 | 15.79 | 14 | 0.17 | 0.69 |
| tt, 7.0 um | 9.10 | 17.05 | 10 | 0.27 | 0.76 |
| ss_cold, 7.0 um | 10.00 | 17.56 | 8 | 0.30 | 0.73 |
| ff_hot, 7.0 um | 7.90 | 15.88 | 15 | 0.19 | 0.77 |
| ff_hot, 1.62 V, 7.0 um | 7.77 | 15.47 | 17 | 0.16 | 0.74 |

Code 31 at ff_hot and 1.62 V keeps 0.47 dB over its 15 dB row, against 0.73 dB before the match, because the match adds least there and the gain saturates with current. A smaller mirror would leave less. The crossings were not rerun on this change, so the steps at the cold crossings and code 0 at ff with res and cap high at -40 C are estimates from the locked corners, not records.

