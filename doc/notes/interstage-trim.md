# Interstage trim

The interstage shunt arm at D1 is a fixed MIM and three binary MIM slices, each switched to VSS by an nfet on a static TRIM pin (doc/notes/lna-core-layout.md, section Interstage trim bank). The radio finds its trim once, over ordinary wake-ups: it steps TRIM, reads CODE[4:0] after each DONE, and keeps the midpoint of the first and last trims that reach the lowest code, nominal (100) if all tie. kuro/cal.py `kept_trim` is that rule, and rounds a midpoint that falls between two trims towards 100.

## What the trim can do here

With L_M = 3.0 nH the gain at a fixed code rises steadily as the shunt capacitance falls, over the whole range that S11 allows, and has no peak to centre on (doc/notes/interstage-match.md: the full L-match asks for no MIM at all, and fails S11). Less capacitance also lowers the real part of the input impedance, through Cgd and the larger swing at D1, so S11 degrades, while more capacitance raises the NF that the match adds. The trim therefore trades gain against S11 and the added NF, and a procedure led by the lowest code walks towards the S11 limit. We size the bank so that every trim stays inside the window that S11 (at most -10 dB) and the interstage_noise row (no added NF) leave at every corner, and the procedure then picks within safe limits.

## First cut, sized before the interstage study

The first bank was sized for 0.9 pF at D1 at TRIM = 100 with L_M at 1.7 nH, from the plan's estimate of 0.19 pF for the drain side. D1 already carries 0.39 pF with the gate held and about 0.73 pF at 2.44 GHz with the Miller path, so the section detuned: at tt the match added -0.18 dB and +0.36 dB of NF at TRIM = 100 (rows: at least 0.5 dB and at most 0 dB). The interstage study (doc/notes/interstage-match.md) then chose L_M = 3.0 nH with 0.15 pF of MIM.

## Second cut, the study's shunt arm

The bank was scaled to 20 fF a step with a 29 fF fixed MIM, so that TRIM = 100 gave the study's 0.15 pF, with L_B at the study's 6.6 nH. S21 and worst S11 from 2.40 to 2.48 GHz at the calibrated code with the half-LSB leg on, at every trim (kuro_analog .sp, extracted core, a scratch deck on commit bf4b525):

| TRIM | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| S11 at ff_hot, code 15 (dB) | -9.35 | -9.53 | -9.73 | -9.92 | -10.14 | -10.35 | -10.56 | -10.77 |
| S21 at ff_hot (dB) | 14.02 | 14.00 | 13.98 | 13.95 | 13.93 | 13.90 | 13.87 | 13.84 |
| S11 at tt, code 10 (dB) | -10.43 | -10.65 | -10.89 | -11.12 | -11.36 | -11.61 | -11.86 | -12.11 |

Four trims missed the -10 dB of the stretch row at ff_hot. `make trim-procedure` on that bank found the lowest code at trims 000 to 101 at ss_cold (code 8, code 9 at 110 and 111) and at 000 to 100 fast and hot at 1.62 V (code 17, code 18 above), so the radio would keep 011 and 010. At ff_hot 010 gives S11 of -9.73 dB. Only the codes of that run are kept here, because the netlists changed while its small-signal part ran.

## Third cut, every trim inside the window

A scratch sweep (kuro_analog at the calibrated code with the half-LSB leg on, all slices off, the fixed MIM stepped from 0 to 250 fF, for L_B of 6.4 to 7.2 nH and L_M of 2.2 to 3.0 nH, with the run without the match for the added NF, a scratch deck on commit 3f8305d, whose slices were the second cut's) gave the window of fixed MIM in which S11 is at most -10 dB and the added NF at most 0 at all three corners:

| L_B (nH) | L_M 2.2 nH | L_M 2.5 nH | L_M 2.8 nH | L_M 3.0 nH |
|---|---|---|---|---|
| 6.4 | 75 to 100 fF | 100 to 125 fF | 125 to 150 fF | 125 to 150 fF |
| 6.6 | 25 to 100 fF | 50 to 125 fF | 75 to 150 fF | 100 to 150 fF |
| 6.8 | 0 to 100 fF | 25 to 125 fF | 50 to 150 fF | 75 to 150 fF |
| 7.0 | 0 to 125 fF | 0 to 125 fF | 25 to 150 fF | 50 to 175 fF |
| 7.2 | 0 to 125 fF | 0 to 125 fF | 0 to 150 fF | 50 to 175 fF |

S11 at ff_hot sets the lower end and the added NF at ff_hot the upper end. L_B = 7.0 nH with L_M = 3.0 nH gives the widest window at the L_M with the most gain, and costs 0.02 to 0.07 dB at a fixed code against 6.6 nH. The bank was narrowed to 14 fF a step at tt (11.4 at ff_hot, 16.5 at ss_cold) over a 69 fF fixed MIM, so that TRIM = 000 sits near 62 fF of the sweep's scale at ff_hot and TRIM = 111 near 143 fF. On commit 7356375:

| TRIM | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| S11 at ff_hot, code 15 (dB) | -10.28 | -10.41 | -10.56 | -10.69 | -10.85 | -11.00 | -11.15 | -11.30 |
| S21 at ff_hot (dB) | 13.92 | 13.90 | 13.88 | 13.86 | 13.84 | 13.82 | 13.80 | 13.78 |
| S11 at ss_cold, code 8 (dB) | -10.58 | -10.71 | -10.84 | -10.97 | -11.09 | -11.23 | -11.37 | -11.51 |
| S11 at tt, code 10 (dB) | -10.96 | -11.10 | -11.24 | -11.37 | -11.51 | -11.66 | -11.80 | -11.95 |

The interstage bench with TRIM set in copies of the deck (`signoff sim signoff/kuro.toml interstage`, code 01001):

| Corner | Match gain at 000 / 100 / 111 (dB) | Added NF at 000 / 100 / 111 (dB) |
|---|---|---|
| tt | 1.443 / 1.352 / 1.274 | -0.093 / -0.060 / -0.034 |
| ss_cold | 1.730 / 1.653 / 1.582 | -0.084 / -0.056 / -0.034 |
| ff_hot | 1.088 / 0.995 / 0.921 | -0.087 / -0.052 / -0.026 |

Every trim meets S11, interstage_gain and interstage_noise at every corner. The whole bank moves S21 by 0.14 to 0.17 dB, less than one bias step at the codes found (0.16 to 0.30 dB), which is why several trims tie on the lowest code.

## Crossings

`make crossings` on commit 2d9051f found S11 of -9.45 dB fast with res and cap high at -40 C (code 7) and -10.0 dB at 85 C (code 16), against the stretch row's -10 dB, with TRIM = 100. The locked -8 dB holds. The same scratch sweep at those two crossings and their codes (fixed MIM stepped with every slice off, so that 0 fF is the bank's TRIM = 000 with no fixed MIM) shows why:

| Condition, L_B 7.0 nH | L_M 2.2 nH | L_M 2.5 nH | L_M 2.8 nH | L_M 3.0 nH |
|---|---|---|---|---|
| ff, res and cap high, -40 C: S11 at 0 / 150 fF (dB) | -10.24 / -11.16 | -9.55 / -10.47 | -8.93 / -9.84 | -8.54 / -9.46 |
| same, fixed MIM where the added NF reaches 0 (fF) | 140 | 161 | 180 | 193 |
| ff, res and cap high, 85 C: S11 at 0 / 150 fF (dB) | -10.89 / -11.88 | -10.14 / -11.11 | -9.47 / -10.42 | -9.05 / -10.00 |
| gain at 0 fF, -40 C, code 7 (dB) | 14.05 | 14.15 | 14.23 | 14.27 |

At 3.0 nH, S11 reaches -10 dB at -40 C only above about 200 fF, where the match already adds NF, so no shunt capacitance and no trim meets both there. 2.2 nH with no fixed MIM would hold S11 and the added NF at every corner and crossing over the whole bank, at 0.14 (ff_hot) to 0.28 dB (tt) less gain at a fixed code, about 3 to 6% more current at 14 dB. We kept 3.0 nH, because the stretch row is met at the three locked corners with 0.8 dB to spare, the limit of -8 dB is met at every crossing with 1.4 dB to spare, and the current is what the radio values. The miss at the two crossings stands in signoff/pending.

## The procedure on transistors

`make trim-procedure` on commit 7356375 runs benches/trim.py through tools/trim.toml: a whole search of the cal bench at every trim, the trim kept by the rule above, then S21 and the supply current at every code (sweep bench) and the noise figure at the code found, at the kept trim and at TRIM = 100. The current at 14 dB is interpolated between codes.

| Condition | Codes found, TRIM 000 to 111 | Trim kept | Gain at the code found with 100, kept against 100 (dB) | Supply current at 14 dB, kept against 100 (mA) | NF at the code found, kept against 100 (dB) |
|---|---|---|---|---|---|
| ss_cold | 8 9 9 9 9 9 9 9 | 000 | +0.085 | -0.026 (-1.3%) | +0.020 |
| ff, 1.62 V, 85 C, res and cap low | 18 18 18 18 18 18 18 18 | 100 | 0 | 0 | 0 |

At ss_cold, where the MIMs and the drain junction are high, TRIM = 000 alone reaches a lower code, so the radio keeps the end of the bank, and its slightly lower current raises the NF at the code found by 0.020 dB. Fast and hot at 1.62 V, where D1 carries the least capacitance, the whole bank moves the tone gain by 0.14 dB without crossing a code boundary, so every trim ties and the radio keeps 100. Both outcomes are what the bank is placed for: the trim never takes S11 or the added NF out of their limits, and buys at most about a tenth of a dB. The model's record of the trim over the MIM spread is in doc/recorded_runs.md (section Interstage trim in the model).
