# KURO

KURO is a self-calibrating 2.4 GHz low-noise amplifier for a duty-cycled Bluetooth Low Energy receiver in SKY130. An inductively degenerated nfet_01v8 cascode drives 50 ohms, and a series inductor with a MIM shunt capacitor between the common-source drain and the cascode source matches the first stage to the cascode, which raises the gain at the same current. At every wake-up a 5-bit SAR searches the bias DAC so that the power gain is 14 dB, with a -25 dBm loopback tone at RFIN, two matched rectifiers and a StrongARM comparator against an 89 mV reference at CALREF.

```
          L_B    C_B                  L_M                       VDD
 RFIN ---LLLL----||---+-- M1 gate  M1 drain --LLLL-- M2 source    |  L_C || R_C
                      |            |                              |
                R_B --+-- VB      C_M to VSS       M2 drain ------+----||----+---- RFOUT -- 50 ohm load
                                   M1 source --L_E-- VSS               C_O   |
                                                            R_bleed to VSS, 25 ohm, det_rect (OUT)
 IREF ---> lna_bias: cascoded replica of M1 and M2, affine 5-bit DAC, half-LSB leg,
           VCAS, detector tails, power-down ---> VB, VCAS, tails
 CALREF (50 ohm to VSS outside the IP) ---> det_rect (REF)
 det_rect (OUT), det_rect (REF) ---> sa_comp ---> CMP
 CLK AND EN ---> kuro_sar (SystemVerilog, d_cosim) ---> CODE[4:0], HALF, STROBE, DET_EN, DONE
```

After DONE the code holds, the half-LSB leg turns on and STROBE stops. The detectors stay on while EN is high, so that RFOUT keeps the load under which the search balanced (doc/notes/detector-load-after-done.md).

L_B, L_E, L_M and L_C are lumped inductors with Q = 10 at 2.44 GHz (spice/ind_q10.spice), outside the core. Every other part is a kit device. lna_core (M1, M2 and C_M) and lna_bias are drawn by gdstk scripts, and every bench simulates them from their extracted layout.

## Results

Figures from `signoff run signoff/kuro.toml` and `signoff run signoff/kuro_core.toml` (through `make check`) on this checkout, at the three locked corners without mismatch unless a row says otherwise. lna_core and lna_bias are simulated from their extracted layout in every bench, and lna_pass, the inductors, det_rect, sa_comp and the kit logic cells from their schematics. No figure comes from a model yet. CI repeats these runs.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Calibrated gain, small signal after DONE (dB) | 13 to 15 | 14.05 | 14.16 | 14.06 | cal |
| Calibrated gain, 8 mismatch seeds a corner (dB) | 13 to 15 | 13.56 to 14.25 | 13.84 to 14.27 | 13.53 to 14.20 | cal |
| Calibrated code | | 10 | 9 | 14 | cal |
| Enable to gain within 0.5 dB of final (us) | at most 2 | 0.76 | 0.86 | 0.95 | cal |
| Supply power while active (mW) | at most 12 at tt | 4.19 | 3.40 | 5.78 | cal |
| S21 at 2.44 GHz after calibration (dB) | at least 12 | 14.13 | 14.28 | 14.08 | rf |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -8 | -12.4 | -13.2 | -10.9 | rf |
| Noise figure at 2.44 GHz, 290 K source (dB) | at most 4.5 | 2.55 | 2.06 | 2.81 | rf |
| Least mu, 0.1 to 10 GHz, codes 0, 31 and calibrated | at least 1 | 1.124 | 1.112 | 1.138 | rf |
| Gain at code 0 (dB) | at most 13 (project) | 9.85 | 10.28 | 9.13 | rf |
| Gain at code 31 (dB) | at least 15 (project) | 16.84 | 17.23 | 15.87 | rf |
| Gain at code 31, 1.62 V (dB) | at least 15 (project) | | | 15.32 | sweep |
| Gain and NF added by the interstage match (dB) | at least 0.5, at most 0 (project) | 0.96, -0.03 | 1.14, -0.03 | 0.76, -0.02 | interstage |
| Power-down supply current at 85 C (uA) | at most 1 | 0.005 | 0.003 | 0.014 | pd |
| IIP3 (dBm) | at least -10, stretch | -0.58 | | | iip3 |
| Detector conversion gain at 89 mV (mV/mV) | at least 2 (project) | 2.85 | 3.66 | 2.14 | det |
| Hold ripple (mV peak to peak) | at most 0.3 (project) | 0.143 | 0.119 | 0.194 | det |
| Worst S11 of the LNA alone at code 16 (dB) | at most -8 | -12.5 | -13.1 | -11.0 | core (kuro_core) |

The pd figure leaves out the SAR's own leakage, because the SAR runs in d_cosim there. The calibrated-gain budget, the crossings of the supply, temperature and passives ranges and the long detector mismatch records are in doc/recorded_runs.md. Everything not met or not built is in signoff/pending, which CI prints: the model, the logic bench and reset test, the flow, the gate-level SAR in pd, two planted faults, the datasheet, and the detector offset, whose 200-seed spread at ff_hot (1.68 mV) is above the plan's random budget of 1.5 mV, while the calibrated-gain budget that it feeds stays at or under 0.79 dB at every corner and crossing.

## Blocks

| Block | File | Ports |
|---|---|---|
| lna_core | spice/lna_core.spice, drawn by tools/draw_lna_core.py | G S D1 S2 D2 VCAS VSS |
| lna_pass | spice/lna_pass.spice | X G VB VCAS D2 RFOUT VDD VSS |
| lna_bias | spice/lna_bias.spice, written by tools/lna_bias_netlist.py, drawn by tools/draw_lna_bias.py | IREF EN CODE0..CODE4 HALF DET_EN VB VCAS ITAIL_OUT ITAIL_REF VDD VSS |
| det_rect | spice/det_rect.spice | IN OUT ITAIL DET_EN VDD VSS |
| sa_comp | spice/sa_comp.spice | INP INN CLK Q VDD VSS |
| ind_q10 | spice/ind_q10.spice | A B |
| kuro_sar | rtl/kuro_sar.sv, cosim/kuro_sar_cosim.v, spice/kuro_sar_cosim.spice | clk en cmp code[4:0] half strobe det_en done |
| top | spice/kuro.spice (kuro_analog and kuro) | RFIN RFOUT CALREF IREF EN CLK DONE CODE0..CODE4 VDD VSS |

Top-level pins:

| Pin | Use |
|---|---|
| RFIN, RFOUT | RF input and output, 50 ohm |
| CALREF | 89 mV peak at 2.44 GHz during calibration, from 178.2 mV EMF behind 50 ohm, with 50 ohm to ground outside the IP |
| IREF | 10 uA sourced from VDD, off while EN is low |
| EN | enable, high for active; low is power-down |
| CLK | 10 MHz |
| DONE, CODE[4:0] | end of calibration and the code found |
| VDD, VSS | 1.62 to 1.98 V |

## Layout

| Cell | Size (um) | Devices drawn | Wiring capacitance (fF) | Picture |
|---|---|---|---|---|
| lna_core | 50.5 x 21.5 | M1 (128 fingers), M2 (88 fingers), C_M, p-tap ring | 199 | doc/layout_lna_core.png |
| lna_bias | 121.6 x 54.0 | common-centroid array of the reference, base, DAC and half-LSB units with dummies, interleaved detector tails, interdigitated PMOS mirrors | 459 | doc/layout_lna_bias.png |

Magic extracts every finger and unit as its own device. `make layout` builds both GDS files, runs `signoff extract` and writes build/merged/CELL.spice with tools/merge_fingers.py, which gives each group of parallel fingers as one instance with m and mult and keeps every capacitor. That netlist is the cell's `extracted` key in both configurations, and signoff checks it against the schematic and Magic's capacitance. No GDS is committed.

## Running it

The project needs the `signoff` command, which is its sign-off: only a last line of SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN. It also needs ngspice 45 with d_cosim, Verilator, Magic, netgen, KLayout and Python 3.

    make cal      # typical calibration: prints gain_db, code and settle_us among the cal figures
    make check    # unit tests, the drawn core, signoff/pending printed, then signoff run on each configuration in signoff/

Both build the SAR library (`ngspice vlnggen`) and a Python virtual environment under build/ first, and `make check` builds the layout. Records outside CI, with their results in doc/recorded_runs.md:

| Target | What it runs |
|---|---|
| make sweep | S21 at 2.44 GHz at all 32 codes at tt, with span and steps |
| make crossings | sweep, det, pd, interstage, cal and rf at the three corners and the five crossings of tools/crossings.toml (make -j spreads them) |
| make tables | the crossing and calibration-budget tables of doc/recorded_runs.md, from the records of crossings and det-mismatch |
| make det-mismatch | 200 mismatch seeds of the det_offset bench at ff_hot and at ss_cold |
| make interstage-sweep | gain, NF and S11 against L_M and C_M at one current, three corners |
| make leg-mismatch | current sigma of a DAC leg drawn as units against the merged forms |
| make layout-plots | doc/layout_lna_core.png and doc/layout_lna_bias.png from the GDS |

The Python in kuro/ turns ngspice output into figures (gain over whole periods, settling, Touchstone S-parameters and mu, noise figure at 290 K, intercept) and is tested in tests/ with tools/merge_fingers.py and the record and layout helpers. tools/gmid.py writes gm/ID tables of kit devices.

## CPU

One cal run at tt takes 103 s of CPU on one thread, 0.46 of the 222.5 s that the first circuit's cal took beside it on the same machine (both run once side by side, each on its own core, with the rest of the machine idle; doc/recorded_runs.md, section CPU). The cal transient now ends 200 RF periods after the tone step, rf cuts its own search at 1.6 us, identical units and fingers are one instance with m and mult, and the extracted core is simulated from the merged netlist. `.ci/run` on a clean clone of the commit before the one that wrote this paragraph (the same circuit and benches), with an empty HOME, took 46 core-minutes of user CPU (2,781 s) and 9.0 minutes of wall time on 8 cores, against the budget of 200 core-minutes that lets a 2-core machine finish within CI's 120 minutes. It ended with SIGNOFF OPEN for kuro and SIGNOFF PASS for kuro_core.

Design notes are in doc/notes/, and the review findings with the runs that cover them in doc/design_review.rst.
