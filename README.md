# KURO

KURO is a self-calibrating 2.4 GHz low-noise amplifier for a duty-cycled Bluetooth Low Energy receiver in SKY130. An inductively degenerated nfet_01v8 cascode drives 50 ohms, and a series inductor with a MIM shunt capacitor between the common-source drain and the cascode source matches the first stage to the cascode, which raises the gain at the same current. At every wake-up a 5-bit SAR searches the bias DAC so that the power gain is 14 dB, with a -25 dBm loopback tone at RFIN, two matched rectifiers and a StrongARM comparator against an 89 mV reference at CALREF.

```
          L_B    C_B                  L_M                       VDD
 RFIN ---LLLL----||---+-- M1 gate  M1 drain --LLLL-- M2 source    |  L_C || R_C
                      |            |                              |
                R_B --+-- VB      C_M, TRIM bank   M2 drain ------+----||----+---- RFOUT -- 50 ohm load
                                   M1 source --L_E-- VSS               C_O   |
                                                            R_bleed to VSS, 25 ohm, det_rect (OUT)
 IREF ---> lna_bias: cascoded replica of M1 and M2, affine 5-bit DAC, half-LSB leg,
           VCAS, detector tails, power-down ---> VB, VCAS, tails
 CALREF (50 ohm to VSS outside the IP) ---> det_rect (REF)
 det_rect (OUT), det_rect (REF) ---> sa_comp ---> CMP
 CLK, EN, SKIP, CODE_IN ---> kuro_sar (SystemVerilog, d_cosim) ---> CODE[4:0], HALF, STROBE, DET_EN, DONE
```

After DONE the code holds, the half-LSB leg turns on and STROBE stops. The detectors stay on while EN is high, so that RFOUT keeps the load under which the search balanced (doc/notes/detector-load-after-done.md).

A radio that woke a moment ago at the same temperature can skip the search. It drives CODE_IN[4:0] with the CODE[4:0] read after the last DONE and holds SKIP high, both from before EN rises until DONE. The SAR then passes CODE_IN with the half-LSB leg to the DAC as soon as EN rises, so that the bias settles while EN crosses the synchroniser, and loads it at the third clock edge, the first that sees the synchronised EN. DONE follows at the fourth edge, 0.35 us after EN at the latest clock phase instead of 1.35 us (skip bench of the clean-clone `.ci/run` of commit 20e9683, extracted core, whole circuit, row skip_wake), and no STROBE comes, so no loopback tone is needed. SKIP and CODE_IN are ignored from the third edge until EN falls, and EN low returns the SAR to its reset state in either mode. The detectors stay on as after a search, because their load on RFOUT is part of the calibrated gain.

L_B, L_E, L_M and L_C are lumped inductors with Q = 10 at 2.44 GHz (spice/ind_q10.spice), outside the core. Their Q is the parameter inductor_q of spice/inductor_q.spice, which `signoff sim --at inductor_q=N` sets for the whole circuit. Every other part is a kit device. lna_core (M1, M2 and C_M) and lna_bias are drawn by gdstk scripts, and every bench simulates them from their extracted layout.

## Interstage match and trim

The section from the M1 drain to the M2 source was sized from the impedances measured at D1 and S2 at each corner (benches/interstage_impedance.sp, doc/notes/interstage-match.md). D1 already carries the whole shunt arm that a full L-match asks for, through the drain, Cgd and the Miller path, and the full match (about 4.5 nH, no MIM) leaves S11 at -7.1 to -7.9 dB (sweep of `make interstage-sweep`'s benches on commit a5163aa, extracted core). We took L_M = 3.0 nH with L_B at 7.0 nH and about 0.52 pF at D1 at TRIM = 100 (a 69 fF fixed MIM and the trim bank), the most gain for which S11 stays within -10 dB and the match adds no NF at every trim and corner. The match adds 1.35 (tt), 1.65 (ss_cold) and 1.00 (ff_hot) dB at the same current (interstage bench of the clean-clone `.ci/run` of commit 20e9683, extracted core, code 01001), against 0.69 to 1.11 dB for the first section.

The gain goes into lower current at 14 dB, because a duty-cycled receiver values energy per wake-up, and the NF budget (3.0 dB typical, 4.0 dB at the worst corner) has room. The DAC's PMOS output mirror was narrowed from 8.025 to 7.0 um fingers, so that the codes found stay near the middle of the DAC. rf bench at the code found, extracted core, TRIM = 100 (before: commit f8b54eb, after: this checkout, both `signoff sim signoff/kuro.toml rf --corner C --samples 0`):

| Corner | Code before / after | Supply current before / after (mA) | NF before / after (dB) | S11 before / after (dB) |
|---|---|---|---|---|
| tt | 10 / 11 | 2.462 / 2.290 | 2.74 / 2.82 | -13.87 / -11.39 |
| ss_cold | 8 / 9 | 2.209 / 2.057 | 2.24 / 2.29 | -14.30 / -10.96 |
| ff_hot | 14 / 16 | 2.991 / 2.854 | 3.06 / 3.10 | -12.18 / -10.80 |

The supply current at 14 dB falls by 4.6 to 7.0% for 0.04 to 0.08 dB of NF, and S11 pays for the gain.

TRIM[2:0] switches three binary MIM slices in lna_core, 14 fF a step at tt, from -10.6% to +7.8% of the capacitance at D1 around TRIM = 100 (benches/trim_bank.py on commit 7356375, kit devices at the schematic's sizes and the extracted core). The gain at a fixed code falls steadily as the capacitance rises, and the whole bank moves it by 0.14 to 0.17 dB (kuro_analog .sp at every trim on commit 7356375, extracted core), less than one bias step, so the trim buys little and several trims tie on the lowest code. The bank is placed so that every trim meets S11 and the interstage rows at every corner, because a procedure led by the code walks towards the least capacitance (doc/notes/interstage-trim.md). The radio finds its trim once over ordinary wake-ups: it steps TRIM, reads CODE[4:0] after each DONE, and keeps the midpoint of the first and last trims that reach the lowest code, rounded towards 100, or 100 if all tie. `make trim-procedure` runs that procedure on transistors (extracted core, whole circuit). On commit 7356375, at ss_cold the search found code 8 at TRIM = 000 and code 9 at every other trim, so the radio keeps 000, which buys 0.085 dB at a fixed code and 1.3% of supply current at 14 dB against TRIM = 100, for 0.020 dB more NF at the code found. Fast and hot at 1.62 V, where D1 carries the least capacitance, every trim found code 18, so the radio keeps 100 and the trim buys nothing there.

## Results

Every locked row is met, and `signoff run signoff/kuro.toml` ends SIGNOFF PASS, as does `signoff run signoff/kuro_core.toml`. The table is the datasheet's (doc/datasheet.md): figures from `.ci/run` on a clean clone of commit 4178058 (the circuit, benches and rows of this checkout), written by tools/datasheet_table.py from signoff's spec/values.csv, at the three locked corners without mismatch unless the row says otherwise. "Extracted core" means lna_core and lna_bias from their extracted layout, with lna_pass, the inductors, det_rect, sa_comp and the kit cells from their schematics. CI repeats these runs.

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

The four planted faults of this configuration are caught: the comparator inputs swapped (function_tt), a SAR that keeps the LSB on a drop decision (logic_bench), L_M at a tenth in the top netlist (model_gain), and C_O at a tenth in lna_pass, which the model reads from its block runs (model_cal_gain, the model's own calibrated gain at tt). A fifth, a DAC unit left open in the layout, is refused by LVS in kuro_core. The model's long records, the crossings, the calibrated-gain budget, the detector mismatch records and the gate-level SAR's calibration are in doc/recorded_runs.md.

Every row of the design's own budget is met at the locked corners as well. signoff/pending, which CI prints, holds no row of signoff's configurations. It holds one figure outside CI, the stretch S11 at two fast crossings with res and cap high (-9.45 dB at -40 C and -10.0 dB at 85 C against -10 dB; doc/notes/interstage-trim.md, section Crossings), and three facts of the plan that the design found stale. The detector chain's offset spread (1.42 mV sigma at ff_hot and 1.11 mV at ss_cold over 200 seeds of `make det-mismatch` on commit e5f299c, schematic detectors with the extracted bias block, against 1.5 mV) is a record outside CI, because its 400 runs take about 350 core-minutes, and doc/notes/detector-offset-spread.md keeps the six attempts that led to it.

## Blocks

| Block | File | Ports |
|---|---|---|
| lna_core | spice/lna_core.spice, drawn by tools/draw_lna_core.py | G S D1 S2 D2 VCAS TRIM0 TRIM1 TRIM2 VSS |
| lna_pass | spice/lna_pass.spice | X G VB VCAS D2 RFOUT VDD VSS |
| lna_bias | spice/lna_bias.spice, written by tools/lna_bias_netlist.py, drawn by tools/draw_lna_bias.py | IREF EN CODE0..CODE4 HALF DET_EN VB VCAS ITAIL_OUT ITAIL_REF VDD VSS |
| det_rect | spice/det_rect.spice | IN OUT ITAIL DET_EN VDD VSS |
| sa_comp | spice/sa_comp.spice | INP INN CLK Q VDD VSS |
| ind_q10 | spice/ind_q10.spice | A B |
| kuro_sar | rtl/kuro_sar.sv; in d_cosim through cosim/kuro_sar_cosim.v and spice/kuro_sar_cosim.spice, or as kit cells through spice/kuro_sar_gates.spice and the Yosys netlist of flow/gates.tcl | clk en cmp skip code_in[4:0] code[4:0] half strobe det_en done |
| top | spice/kuro.spice (kuro_analog and kuro) | RFIN RFOUT CALREF IREF EN CLK DONE CODE0..CODE4 SKIP CODE_IN0..CODE_IN4 TRIM0..TRIM2 VDD VSS |

Top-level pins:

| Pin | Use |
|---|---|
| RFIN, RFOUT | RF input and output, 50 ohm |
| CALREF | 89 mV peak at 2.44 GHz during calibration, from 178.2 mV EMF behind 50 ohm, with 50 ohm to ground outside the IP. The calibrated gain rises dB for dB with this amplitude and falls dB for dB with the tone's power (datasheet, Operating conditions) |
| IREF | 10 uA sourced from VDD, off while EN is low |
| EN | enable, high for active, low for power-down. Low is the SAR's only reset, so EN must be low while VDD comes up and until VDD is within 1.62 to 1.98 V, and each wake-up starts at a rising EN |
| CLK | 10 MHz |
| DONE, CODE[4:0] | end of calibration and the code found |
| SKIP | high while EN rises for a wake-up without a search, held until DONE; low for a search |
| CODE_IN[4:0] | the code that SKIP loads, read back from CODE[4:0] after an earlier DONE and held until DONE |
| TRIM[2:0] | interstage capacitor trim, static; 100 is the middle of the range, and the radio finds its own value once (see Interstage trim) |
| VDD, VSS | 1.62 to 1.98 V |

## Layout

| Cell | Size (um) | Devices drawn | Wiring capacitance (fF) | Picture |
|---|---|---|---|---|
| lna_core | 66.9 x 21.5 | M1 (128 fingers), M2 (88 fingers), the fixed MIM and three switched MIM slices of the interstage trim, p-tap ring | 224 | doc/layout_lna_core.png |
| lna_bias | 192.6 x 64.9 | common-centroid array of the reference, base, DAC and half-LSB units (the half-LSB leg as two units in series), each group's centroid at the array's centre, with a ring of dummies; interleaved detector tails over a row of their diode's units; interdigitated PMOS mirrors with their cascodes | 900 | doc/layout_lna_bias.png |

Magic extracts every finger and unit as its own device. `make layout` builds both GDS files, runs `signoff extract` and writes build/merged/CELL.spice with tools/merge_fingers.py, which gives each group of parallel fingers as one instance with m and mult and keeps every capacitor. That netlist is the cell's `extracted` key in both configurations, and signoff checks it against the schematic and Magic's capacitance. No GDS is committed.

Extraction gives capacitance only and the kit's nfet_01v8 card has rgatemod = 0, so the gate resistance of M1 and M2 is an estimate that tools/draw_lna_core.py computes from the fingers, bars and spines it draws, with the kit's typical poly sheet and contact resistances (`python3 tools/draw_lna_core.py --gate-resistance`: 2.27 ohm for M1, 3.05 ohm for M2). kuro_analog and the core bench carry it as the series resistors RG1 and RG2 between the nets G and VCAS and the core's gate ports, outside the cell, so that the merged netlist still matches the schematic. A test holds both copies to the script's figures (doc/notes/gate-resistance.md). The nets between the blocks (G, S, D1, S2, D2 and the detector tap) and DP, DN and TAIL inside sa_comp carry wire loads estimated from route lengths.

## Running it

The project needs the `signoff` command, which is its sign-off: only a last line of SIGNOFF PASS is signed off. A locked row that stands in signoff/pending turns the verdict into SIGNOFF OPEN. No row of signoff's configurations stands there on this checkout, and `make check` prints the list. It also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME), Magic, netgen, KLayout, the SKY130 kit ($PDK_ROOT) and Python 3.

    make cal      # one calibration at tt on the extracted core: prints gain_db, code, settle_us and the other cal figures
    make check    # unit tests, the drawn core, signoff/pending printed, then signoff run on each configuration in signoff/

Both build the SAR library (`ngspice vlnggen`), a Python virtual environment and the drawn core's layout and merged netlists under build/ first, and `make check` also builds the gate-level SAR (`make gates`). Records outside CI, with their results in doc/recorded_runs.md:

| Target | What it runs |
|---|---|
| make sweep | S21 at 2.44 GHz at all 32 codes at tt, with span and steps |
| make crossings | sweep, det, pd, interstage, cal and rf at the three corners and the five crossings of tools/crossings.toml (make -j spreads them) |
| make tables | the crossing and calibration-budget tables of doc/recorded_runs.md, from the records of crossings, det-mismatch and det-noise |
| make det-mismatch | 200 mismatch seeds of the det_offset bench at ff_hot and at ss_cold |
| make det-noise | an estimate from .noise of the rectifiers' and the comparator's noise at the strobe, referred to the amplitude, at tt, ss_cold and ff_hot |
| make interstage-sweep | the impedances at D1 and S2, then gain, NF, S11 and mu against L_M and the MIM at D1 with L_B re-centred, at the calibrated code of three corners |
| make trim-procedure | the radio's trim procedure on transistors (a search at every trim, the trim kept, and what it buys against TRIM = 100 in gain at a fixed code, current at 14 dB and NF) at ss_cold and fast and hot at 1.62 V |
| make leg-mismatch | current sigma of a DAC leg drawn as units against the merged forms |
| make model-record | the model bench and the compression deck at three corners, then the model's long records: calibrated gain over 10,000 draws a corner, gain and NF against inductor Q, linearity against code, the interstage trim's search and kept trim against the MIM spread, and the gain error with each element of the model taken out |
| make model-q | the model, cal and rf benches with every inductor at Q = 5 at tt and at Q = 7 at ff_hot (`--at inductor_q=N`) |
| make cal-gates | the cal bench at tt with the SAR as kit cells |
| make datasheet-plots | the PNGs of doc/plots/ and the datasheet's table, from the last make check and make model-record |
| make layout-plots | doc/layout_lna_core.png and doc/layout_lna_bias.png from the GDS |

The Python in kuro/ turns ngspice output into figures (gain over whole periods, settling, Touchstone S-parameters and mu, noise figure at 290 K, intercept) and holds the model (kuro/model.py). It is tested in tests/ with tools/merge_fingers.py, the record, datasheet and layout helpers, and the logic bench's reader.

The benches that need more than one run are command benches. The whole-circuit transients share one search deck, benches/cal.sp, which runs at 7.1 ps and ends 110 ns after the latest DONE, and the fine-step parts run kuro_analog at the code found, as after DONE, at 4 ps (doc/notes/transient-step.md):

| Bench | What it runs |
|---|---|
| cal | the search, then 200 periods at -45 dBm at the code found for gain_db, checked to be the same mismatch sample through VB |
| rf | the search, then .sp from 0.1 to 10 GHz and .noise at the code found, .sp at codes 0 and 31, and .sp at the code found with the supply at 1.62 and 1.98 V |
| iip3 | the search, then two tones of -40 and -30 dBm at the code found, with both sides and the IM3 slopes |
| skip | S21 at every code for the code that a search keeps, then a warm wake-up with SKIP high and that code at CODE_IN, at 20 ps, for DONE and the gain's settling |
| model | the operating points of M1 and M2, the bias, the passives and the detector at every code as block runs, the interstage shunt with its slices and MIMs at every TRIM code, the model built from them with the card's overlaps and lna_core's wiring, and kuro_analog's S21 at all 32 codes for its gain error; `--at trim=N` runs kuro_analog and the model at TRIM code N |
| logic | tb/kuro_sar_tb.sv in Verilator around a behavioural loop (tb/kuro_loop_model.sv): every target code, with SKIP and CODE_IN also changing every cycle after the sample, every CODE_IN in skip mode, EN dropped at every edge in both modes, CLK held high and low; and tb/kuro_sar_reset_tb.sv in Icarus, which counts unknown outputs after EN falls at every edge and at power-up with SKIP and CODE_IN at 0, 1 and unknown |
| flow | the kit's stock OpenROAD flow on kuro_sar (flow/config.mk, flow/constraint.sdc), routed on sky130hd at 10 MHz, then OpenSTA on the routed database at the slow and fast Liberty corners with a 5% derate |

tools/gmid.py writes gm/ID tables of kit devices.

## CPU

The whole-circuit transients dominate: 28 cal runs (three corners with eight mismatch samples each, and the swapped-comparator fault), three rf runs and one iip3 run each make a whole search at 7.1 ps, so that the loop balances within 0.02 dB at ss_cold (finding T1). The search deck raises EN at 20 ns and ends 110 ns after the latest DONE, once VB has settled after the half-LSB leg, which is 210k steps against 226k before. The fine-step parts are short runs of kuro_analog at the code found, the skip bench runs 0.55 us at 20 ps, identical units and fingers are one instance with m and mult, and the extracted core is simulated from the merged netlist. `.ci/run` on a clean clone of commit 0337b66, with an empty HOME and nothing else running, took 153.4 core-minutes of user CPU and 25.0 minutes of wall time on 8 cores and ended SIGNOFF PASS for kuro and for kuro_core (157.7 and 157.9 core-minutes on commits 4178058 and 20e9683 of the same circuit). That includes the model bench at three corners, the skip bench, the logic bench, the OpenROAD flow, pd with the SAR as kit cells and four planted faults, against the budget of 200 core-minutes that lets a 2-core machine finish within CI's 120 minutes. The same run on commit e39e0a8 took 196.5 core-minutes on this machine.

Design notes are in doc/notes/, and the review findings with the runs that cover them in doc/design_review.rst.
