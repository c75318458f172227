# KURO datasheet

KURO is a 2.4 GHz low-noise amplifier for a duty-cycled Bluetooth Low Energy receiver in SKY130. It is an inductively degenerated nfet_01v8 cascode with an LC match between the two stages, and it sets its own bias at every wake-up: a 5-bit SAR searches the bias DAC until the power gain is 14 dB, measured against an 89 mV reference by two matched rectifiers and a StrongARM comparator. After DONE the code holds and the amplifier runs at 14 dB within the window below. A radio that woke a moment ago can skip the search and load the last code from pins, and three static pins trim the interstage match, which the radio sets once.

L_B, L_E, L_M and L_C are off the drawn core, as lumped inductors with Q = 10 at 2.44 GHz. lna_core (M1, M2 and C_M) and lna_bias are drawn and extracted. Every figure below says where it comes from.

## Pins

| Pin | Direction | Use |
|---|---|---|
| RFIN | in | RF input, 50 ohm, through L_B (7.0 nH) to the on-chip C_B |
| RFOUT | out | RF output, 50 ohm load, with a DC bleed to VSS |
| CALREF | in | 89.1 mV peak at 2.44 GHz during calibration: 178.2 mV EMF behind 50 ohm, with an accurate 50 ohm to VSS outside the IP |
| IREF | in | 10 uA sourced from VDD, off while EN is low; the IP pulls the pin to VSS in power-down |
| EN | in | high for active, low for power-down. Low resets the SAR at any time and is its only reset, so EN must be low while VDD comes up and until VDD is within 1.62 to 1.98 V |
| CLK | in | 10 MHz, gated with EN at the pin |
| DONE | out | high once the search has ended |
| CODE[4:0] | out | the code found, for read-back |
| SKIP | in | high while EN rises for a warm wake-up without a search, held until DONE; low for a search |
| CODE_IN[4:0] | in | the code that SKIP loads, from CODE[4:0] after an earlier DONE, held until DONE |
| TRIM[2:0] | in | static trim of the interstage shunt capacitor, 100 at the middle of its range; set once by the radio (Interstage trim) |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 25 | 85 | C |
| IREF | | 10 | | uA |
| CLK | | 10 | | MHz |
| Band | 2.40 | 2.44 | 2.48 | GHz |
| Loopback tone at RFIN from EN to DONE | | -25 | | dBm available |
| Reference at CALREF from EN to DONE | | 89.1 | | mV peak |
| Inductor Q at 2.44 GHz | 7 (see the model records) | 10 | | |

The calibrated-gain figures hold with the tone and the reference at exactly these values. The search balances the OUT rectifier, which sees RFOUT, against the REF rectifier, which sees CALREF, so the calibrated gain moves dB for dB against the tone's available power and with the CALREF amplitude in dB, to within the step of one code. An error of the CALREF amplitude can come from the EMF or from the 50 ohm to VSS outside the IP. The calibration budget takes up to 0.82 dB of the 1 dB window, at ff with res and cap high at -40 C (doc/recorded_runs.md, section Calibration budget, `make tables` on commit 2d9051f of the same circuit, extracted core with schematic detectors), which leaves about 0.18 dB for the errors of the tone and the reference together.

## Calibration sequence

Each wake-up starts at a rising EN. EN must be low while VDD comes up and until VDD is within 1.62 to 1.98 V, because EN low is the SAR's only reset. With EN high at power-up the flops keep the state they power up in, which can be DONE high at any code with no search.

Edges are rising edges of the gated clock counted from EN. If EN rises while CLK is high, the gate passes a first edge at EN itself; otherwise the first edge is the next CLK rise.

| Gated clock edge | What happens |
|---|---|
| EN rises | bias, LNA and detectors power up at the first trial code 10000 |
| 1 and 2 | EN passes the two-flop synchroniser |
| 3 and 4 | wait for the bias and the rectifier holds to settle |
| 5, 7, 9, 11, 13 | STROBE high for one cycle, the comparator latches |
| 6, 8, 10, 12, 14 | the SAR reads the decision and sets the next trial code; a bit is kept where the OUT rectifier is below REF |
| 14 | DONE rises, the code holds and the half-LSB leg turns on |

DONE therefore comes at most about 1.35 us after EN, and the gain is within 0.5 dB of its final value by 0.95 us at the slowest locked corner. The detectors stay on while EN is high, so that RFOUT keeps the load under which the search balanced. The tone and the reference may be removed after DONE. EN low at any point returns the IP to power-down, and the next rise starts a new search.

### Warm wake-up

A radio that woke a moment ago at the same temperature can skip the search. It holds CODE_IN[4:0] at the CODE[4:0] it read after the last DONE and SKIP high from before EN rises until DONE. No loopback tone or reference is needed.

| Gated clock edge | What happens |
|---|---|
| EN rises | CODE_IN and the half-LSB leg reach the DAC at once, so that the bias settles through the synchroniser |
| 1 and 2 | EN passes the two-flop synchroniser |
| 3 | SKIP and CODE_IN are loaded; from here until EN falls they are ignored |
| 4 | DONE rises and the code holds; no STROBE comes |

The skip bench (`signoff sim signoff/kuro.toml skip --corner C`) loads the code that a search would keep at the corner, the largest whose S21 is at most 14 dB with the half-LSB leg off, and raises EN 1 ns after CLK falls, the phase that gives the latest DONE. Its wake-up, the later of DONE and the gain within 0.5 dB of final, is held to 0.45 us by the project row skip_wake, and measures 0.350 us at every locked corner (Performance, extracted core, whole circuit).

## Interstage trim

TRIM[2:0] switches three binary MIM slices at the M1 drain, 14 fF a step at tt (11.4 fF at ff_hot, 16.5 fF at ss_cold), from -10.6% to +7.8% of the capacitance there around TRIM = 100 (benches/trim_bank.py on commit 7356375, kit devices at the schematic's sizes and the extracted core). Every trim meets S11 within -10 dB and the interstage rows at every locked corner, so any value is safe. The gain at a fixed code falls as the capacitance rises, by 0.14 to 0.17 dB over the whole bank, so the trim buys little (kuro_analog .sp and the interstage bench at every trim on commit 7356375, extracted core, doc/notes/interstage-trim.md). The radio may leave TRIM at 100, or find its own value once over ordinary wake-ups:

1. For each TRIM from 000 to 111, wake with a search and read CODE[4:0] after DONE.
2. Keep the midpoint of the first and last trims that reach the lowest code, rounded towards 100, or 100 if every trim gives the same code.

| Condition (`make trim-procedure`, commit 7356375, extracted core) | Codes found, TRIM 000 to 111 | Trim kept | Gain at a fixed code | Supply current at 14 dB | NF at the code found |
|---|---|---|---|---|---|
| ss_cold | 8 9 9 9 9 9 9 9 | 000 | +0.085 dB | -1.3% | +0.020 dB |
| ff, 1.62 V, 85 C, res and cap low | 18 at every trim | 100 | 0 | 0 | 0 |

## Interstage match

The LC section from the M1 drain to the M2 source raises the gain at the same current by 1.35 dB at tt, 1.65 dB at ss_cold and 1.00 dB at ff_hot (interstage bench of the clean-clone `.ci/run` of commit 20e9683, extracted core, TRIM = 100). The gain is spent on current at 14 dB. rf bench at the code found, extracted core, against the first section of commit f8b54eb:

| Corner | Supply current at the calibrated code, before / after (mA) | NF, before / after (dB) |
|---|---|---|
| tt | 2.462 / 2.290 | 2.74 / 2.82 |
| ss_cold | 2.209 / 2.057 | 2.24 / 2.29 |
| ff_hot | 2.991 / 2.854 | 3.06 / 3.10 |

## Performance

Figures from `.ci/run` on a clean clone of commit 4178058, the circuit and benches of this checkout (`signoff run signoff/kuro.toml`, printed into spec/values.csv and turned into this table by tools/datasheet_table.py), at the three locked corners without mismatch unless the row says otherwise: tt (1.80 V, 25 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). Typical is tt. "Extracted core" means lna_core and lna_bias from their extracted layout with the passives, inductors, detectors and comparator from their schematics; "whole circuit" includes the SAR (d_cosim in cal, rf and iip3, kit cells in pd). CI repeats every row and fails when one is missed.

| Figure | Unit | Limit | Min | Typical | Max | Runs | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Power gain at 2.44 GHz after calibration | dB | at least 12 | 14.02 | 14.11 | 14.24 | tt, ss_cold, ff_hot | extracted core, whole circuit | rf |
| Noise figure at 2.44 GHz after calibration | dB | at most 4.5 | 2.29 | 2.816 | 3.101 | tt, ss_cold, ff_hot | extracted core, whole circuit | rf |
| Worst S11 from 2.40 to 2.48 GHz after calibration | dB | at most -8 | -11.39 | -11.39 | -10.8 | tt, ss_cold, ff_hot | extracted core, whole circuit | rf |
| Least mu factor from 0.1 to 10 GHz at codes 0, 31 and the calibrated code |  | at least 1 | 1.153 | 1.164 | 1.177 | tt, ss_cold, ff_hot | extracted core, whole circuit | rf |
| Calibrated gain with mismatch, whole circuit | dB | 13 to 15 | 13.72 |  | 14.39 | tt, ss_cold, ff_hot, 8 seeds each | extracted core, whole circuit | cal |
| Calibrated gain, whole circuit, typical | dB | 13 to 15 | 14.11 | 14.11 | 14.11 | tt | extracted core, whole circuit | cal |
| Calibrated gain, whole circuit, every corner | dB | 13 to 15 | 14.02 | 14.11 | 14.23 | tt, ss_cold, ff_hot | extracted core, whole circuit | cal |
| Enable to gain within 0.5 dB of final | us | at most 2 | 0.7631 | 0.7631 | 0.957 | tt, ss_cold, ff_hot | extracted core, whole circuit | cal |
| Supply power while active | mW | at most 12 | 4.231 | 4.231 | 4.231 | tt | extracted core, whole circuit | cal |
| Supply current in power-down at 85 C | uA | at most 1 | 0.003189 | 0.007507 | 0.03833 | tt, ss_cold, ff_hot | extracted core, whole circuit | pd |
| Largest model gain error over all 32 codes | dB | at most 0.5 | 0.003252 | 0.003252 | 0.003252 | tt | model against the extracted core | model |
| Worst S11 from 2.40 to 2.48 GHz, stretch | dB | at most -10, stretch | -11.39 | -11.39 | -10.8 | tt, ss_cold, ff_hot | extracted core, whole circuit | rf |
| Input third-order intercept, stretch | dBm | at least -10, stretch | -5.484 | -5.484 | -5.484 | tt | extracted core, whole circuit | iip3 |
| Failed checks in the self-checking SAR bench |  | at most 0 | 0 | 0 | 0 | once, no analog corner | RTL | logic |
| Unknown outputs after reset in Icarus |  | at most 0 | 0 | 0 | 0 | once, no analog corner | RTL | logic |
| Worst setup slack at the slow and fast corners | ns | at least 0 | 8.671 | 8.671 | 8.671 | once, no analog corner | routed layout | flow |
| Worst hold slack at the slow and fast corners | ns | at least 0 | 0.1601 | 0.1601 | 0.1601 | once, no analog corner | routed layout | flow |
| Routing, DRC and antenna violations of the routed SAR |  | at most 0 | 0 | 0 | 0 | once, no analog corner | routed layout | flow |
| Small-signal S21 at 2.44 GHz after calibration, held to the calibrated window | dB | 13 to 15 | 14.02 | 14.11 | 14.24 | tt, ss_cold, ff_hot | extracted core, whole circuit | rf |
| Gain at code 0, so that 14 dB sits at least 1 dB inside the DAC's reach | dB | at most 13 | 7.884 | 9.052 | 9.907 | tt, ss_cold, ff_hot | extracted core, whole circuit | rf |
| Gain at code 31, so that 14 dB sits at least 1 dB inside the DAC's reach | dB | at least 15 | 15.75 | 16.9 | 17.38 | tt, ss_cold, ff_hot | extracted core, whole circuit | rf |
| Gain at code 31, fast and hot at 1.62 V | dB | at least 15 | 15.34 |  | 15.34 | ff_hot | extracted core, whole circuit | sweep |
| Gain that the interstage match adds at the same current | dB | at least 0.8 | 0.9952 | 1.351 | 1.653 | tt, ss_cold, ff_hot | extracted core | interstage |
| Noise figure that the interstage match adds at the same current | dB | at most 0 | -0.05966 | -0.05966 | -0.0519 | tt, ss_cold, ff_hot | extracted core | interstage |
| The model's calibrated gain, from the block runs, typical | dB | 13 to 15 | 13.86 | 13.86 | 13.86 | tt | model against the extracted core | model |
| Largest model gain error over all 32 codes, every corner | dB | at most 0.5, stretch | 0.003252 | 0.003252 | 0.006058 | tt, ss_cold, ff_hot | model against the extracted core | model |
| Enable to DONE and to gain within 0.5 dB of final in skip mode, with the code of the last calibration at CODE_IN | us | at most 0.45 | 0.3497 | 0.3498 | 0.3499 | tt, ss_cold, ff_hot | extracted core, whole circuit | skip |
| Detector conversion gain at 89 mV, held source | mV/mV | at least 2 | 2.202 | 2.874 | 3.599 | tt, ss_cold, ff_hot | schematic detectors, extracted bias | det |
| RF ripple on either hold at 89 mV | mV | at most 0.3 | 0.1116 | 0.146 | 0.2185 | tt, ss_cold, ff_hot | schematic detectors, extracted bias | det |
| Offset of the detectors and comparator referred to the amplitude, equal loading, no mismatch | mV | -1 to 1 | -0.0122 | -0.0118 | -0.0113 | tt, ss_cold, ff_hot | schematic detectors, extracted bias | det |
| VCAS error at the first strobe, at the clock phase of EN that gives the earliest strobe | % | at most 1 | 0.00184 | 0.01195 | 0.03977 | tt, ss_cold, ff_hot | extracted core, whole circuit | cal |
| Hold difference at each strobe against its value 95 ns later | mV | at most 1 | 0.2261 | 0.3623 | 0.6211 | tt, ss_cold, ff_hot | extracted core, whole circuit | cal |

The power-down figure includes the synthesised SAR's 64 kit cells as transistors. The worst S11 at ff_hot (-10.8 dB) is the stretch row's tightest point. cal's gain_db is read at the code found from a fine-step run of kuro_analog and agrees with rf's S21 within 0.004 dB at each corner (doc/notes/transient-step.md). The intercept is the lower side at -40 dBm tones, whose IM3 product rises 2.97 dB/dB to -30 dBm; the upper side gives -2.72 dBm (slope 3.03). With the code held after DONE, a supply step to 1.62 or 1.98 V moves the gain -0.14 and +0.12 dB at tt, +0.22 dB at ss_cold from its own 1.62 V and -0.34 dB at ff_hot from its own 1.98 V (doc/notes/supply-step.md). The crossings of the supply, temperature and passives ranges (doc/recorded_runs.md, section Crossings) were run with `make crossings` on commit 2d9051f outside CI, with the SAR in d_cosim in pd. Every row holds there except the stretch S11, which gives -9.45 dB fast with res and cap high at -40 C (the locked -8 dB holds; signoff/pending). The detector chain's offset spread is 1.42 mV sigma at ff_hot and 1.11 mV at ss_cold over 200 mismatch seeds (`make det-mismatch` on commit e5f299c, outside CI, schematic detectors with the extracted bias block), against the 1.5 mV of the design's random budget. The drawn core passes Magic DRC, the kit's KLayout deck and netgen LVS, and its own row, the LNA's worst S11 at code 16 and TRIM = 100, is -10.45 (tt), -9.81 (ss_cold) and -10.60 (ff_hot) dB (`signoff run signoff/kuro_core.toml`).

The gate resistances of M1 and M2 (2.27 and 3.05 ohm) are estimates from the drawn geometry, carried in every RF figure, since the extraction gives capacitance only.

## Model

kuro/model.py gives gain, S11, NF, IIP3, the 1 dB point and the calibration against code, inductor Q and comparator offset. Its stages are the degenerated input stage with L_B, C_B, R_B and the gate resistor, the interstage L-match from the M1 drain to the M2 source, the cascode, and the output tank with its L-match into 50 ohm and the detector tap. Each device enters as its operating point at each code from the extracted core's block run, with the model card's overlaps times the width, the junctions and the diffusion resistances, and the merged netlist's wiring on its nodes. Passive and detector values come from block runs of the schematic blocks at the corner, and the inductors stay in the model's own table, so that a slip in the netlist shows as a gain error.

| Figure (model against the transistors, model bench of `make model-record` on commit f81940c, TRIM = 100) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest gain error over the 32 codes (dB) | 0.0033 | 0.0035 | 0.0061 |
| The model's calibrated code and gain (dB), cal's code after the slash | 10, 13.86 / 11 | 8, 13.95 / 9 | 15, 13.84 / 16 |
| NF at the model's calibrated code (dB), model / transistors | 2.86 / 2.87 | 2.33 / 2.34 | 3.14 / 3.15 |

The model takes the interstage trim as a parameter, from the shunt's admittance at every TRIM code in its block run, and agrees with the transistors within 0.005 dB over the 32 codes at TRIM 000 and 111 at tt (doc/recorded_runs.md, section Interstage trim in the model, on the bank before its last resizing).

The model's long records (doc/recorded_runs.md, section Model records) give:

- Inductor Q, on commit c5477d4 before the L-match and not rerun: the inductors must keep Q of at least 7. The loop does not calibrate for every Q from 5 to 20. On transistors, with every inductor's Q set for the whole circuit, Q = 7 at ff_hot calibrates at code 25 to 13.94 dB, while Q = 5 at tt ends at code 31 with 13.41 dB, out of reach. In the model's Q record the DAC reaches 14 dB below code 31 at every corner for Q of 7 and more, and runs out at Q = 6 at ff_hot. The record keeps the operating points of Q = 10 and is 0.35 dB optimistic at Q = 5 (tt), because the inductors' series resistance also lowers the bias. NF rises from 2.75 to 3.11 dB at tt as Q falls from 10 to 5 in the record.
- Linearity: on commit c5477d4 the input 1 dB point, where the D2 swing reaches M2's headroom, fell from -9.0 dBm at code 0 to -15.5 dBm at code 31 (tt). On commit f81940c the model's IIP3 from M1's cubic term is -2.1 dBm at its code 10 at tt, while the transistors' iip3 bench gives -5.48 dBm on the lower side at -40 dBm tones at code 11 (-3.00 dBm before the L-match). The model misses the distortion that the larger swing at D1 brings through Cgd and M2, which the L-match raised.
- Calibrated gain with the detector offset and DAC unit spread: not rerun on this checkout, because the draws now take their sigmas from the det-mismatch records, which were not made here. On an earlier checkout the draws gave means of 14.00 to 14.07 dB, every draw within 13 to 15 dB.

## Typical curves

Each plot is written by tools/datasheet_plots.py (`make datasheet-plots`) from the runs of `make check` and `make model-record` (see Limits of the model for the one that is older).

![S21 against code](plots/gain_against_code.png)

S21 at 2.44 GHz against code, HALF low, model (lines) and transistors (dots, kuro_analog with the extracted core), from the model bench at three corners.

![S-parameters](plots/s_parameters.png)

S21 and S11 after calibration, from the rf bench at the code that each corner found (extracted core, whole circuit).

![Noise figure](plots/noise_figure.png)

Noise figure after calibration, IEEE (290 K source), from the rf bench's noise sweep (extracted core, whole circuit).

![Calibration](plots/calibration.png)

Transducer gain over each envelope window and the code at the pins during the cal bench's search at tt (extracted core, SAR in d_cosim), under the -25 dBm tone.

![Calibrated gain](plots/calibrated_gain_histogram.png)

Calibrated gain over 10,000 mismatch draws a corner, from the model's long record on an earlier checkout.

## Layout

| Cell | Size (um) | Picture |
|---|---|---|
| lna_core | 66.9 x 21.5 | ![lna_core](layout_lna_core.png) |
| lna_bias | 192.6 x 64.9 | ![lna_bias](layout_lna_bias.png) |

The SAR goes through the kit's OpenROAD flow on sky130hd at 10 MHz (flow/), routed on a 70 x 70 um die with no violation, at the kit's slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5% derate. The kit has no fast view above 1.95 V, 30 mV below the IP's highest supply.

## Limits of the model

With M1's cubic term alone, the model's search ends one code below cal's at every locked corner (10, 8 and 15 against 11, 9 and 16 on commit f81940c), because the cubic term misses part of the compression at the tone, which the L-match raised to up to 0.2 dB at the crossings. Its IIP3 from that term is 3.4 dB optimistic at tt. The model's Q record keeps the operating points of Q = 10, which was 0.35 dB optimistic at Q = 5 (tt) on commit c5477d4. The first four plots above were drawn by tools/datasheet_plots.py from this checkout's clean-clone `.ci/run`. The histogram of calibrated gain is from the model's record on an earlier checkout, before the model was rebuilt from the operating points, and was not redrawn, because the model's long records need the det-mismatch and leg-mismatch records, which were not made on this checkout.
