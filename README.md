# KURO

KURO is a self-calibrating 2.4 GHz low-noise amplifier for a duty-cycled Bluetooth Low Energy receiver in SKY130. An inductively degenerated nfet_01v8 cascode drives 50 ohms, and a series inductor with a MIM shunt capacitor between the common-source drain and the cascode source matches the first stage to the cascode, which raises the gain at the same current. At every wake-up a 5-bit SAR searches the bias DAC so that the power gain is 14 dB, with a -25 dBm loopback tone at RFIN, two matched rectifiers and a StrongARM comparator against an 89 mV reference at CALREF.

```
          L_B    C_B                  L_M                       VDD
 RFIN ---LLLL----||---+-- M1 gate  M1 drain --LLLL-- M2 source    |  L_C || R_C
                      |            |                              |
                R_B --+-- VB      C_M to VSS       M2 drain ------+----||----+---- RFOUT -- 50 ohm load
                                   M1 source --L_E-- VSS               C_O   |
                                                                    R_bleed to VSS, det_rect (OUT)
 IREF ---> lna_bias: cascoded replica of M1 and M2, affine 5-bit DAC, half-LSB leg,
           VCAS, detector tails, power-down ---> VB, VCAS, tails
 CALREF (50 ohm to VSS outside the IP) ---> det_rect (REF)
 det_rect (OUT), det_rect (REF) ---> sa_comp ---> CMP
 CLK AND EN ---> kuro_sar (SystemVerilog, d_cosim) ---> CODE[4:0], HALF, STROBE, DET_EN, DONE
```

L_B, L_E, L_M and L_C are lumped inductors with Q = 10 at 2.44 GHz (spice/ind_q10.spice), outside the core. Every other part is a kit device.

## Results

Schematic figures, from `signoff sim signoff/kuro.toml BENCH` on this checkout at the three locked corners without mismatch, and from `signoff run signoff/kuro.toml` in CI, which also runs eight mismatch seeds of cal at every corner. No figure here comes from an extracted layout or from a model yet.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Calibrated gain, small signal after DONE (dB) | 13 to 15 | 13.96 | 13.77 | 13.96 | cal |
| Calibrated gain, 8 mismatch seeds a corner (dB) | 13 to 15 | 13.59 to 14.09 | 13.50 to 14.05 | 13.70 to 14.14 | cal, CI |
| Calibrated code | | 9 | 4 | 22 | cal |
| Enable to gain within 0.5 dB of final (us) | at most 2 | 1.39 | 1.30 | 1.38 | cal |
| Supply power while active (mW) | at most 12 at tt | 6.05 | 4.00 | 11.16 | cal |
| S21 at 2.44 GHz after calibration (dB) | at least 12 | 13.98 | 13.83 | 13.94 | rf |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -8 | -16.5 | -17.4 | -14.1 | rf |
| Noise figure at 2.44 GHz, 290 K source (dB) | at most 4.5 | 2.31 | 2.05 | 2.36 | rf |
| Least mu, 0.1 to 10 GHz, codes 0, 31 and calibrated | at least 1 | 1.104 | 1.099 | 1.110 | rf |
| Gain at code 0 / code 31 (dB) | | 10.6 / 16.2 | 11.8 / 17.2 | 8.9 / 14.4 | rf |
| Power-down supply current at 85 C (uA) | at most 1 | 0.004 | 0.002 | 0.013 | pd |
| IIP3 (dBm) | at least -10, stretch | -2.0 | | | iip3 |
| Detector conversion gain at 89 mV (mV/mV) | at least 2 (project) | 2.94 | 3.83 | 2.13 | det |
| Hold ripple (mV peak to peak) | at most 0.3 (project) | 0.058 | 0.070 | 0.127 | det |

The pd figure leaves out the SAR's own leakage, because the SAR runs in d_cosim there. gain_cal, nf and s11 are binding on the extracted layout, which does not exist yet. Everything not met or not built is in signoff/pending, which CI prints.

One cal run at typical takes 190 s of CPU on one thread (2.5 us of transient, 129k time points of at most 20 ps), against the plan's 3 minutes. A whole CI run took 20 to 25 minutes on 8 cores, 17 to 21 of them in the spec check (two runs of this checkout).

## Blocks

| Block | File | Ports |
|---|---|---|
| lna_core | spice/lna_core.spice | G S D1 S2 D2 VCAS VSS |
| lna_pass | spice/lna_pass.spice | X G VB VCAS D2 RFOUT VDD VSS |
| lna_bias | spice/lna_bias.spice, written by tools/lna_bias_netlist.py | IREF EN CODE0..CODE4 HALF DET_EN VB VCAS ITAIL_OUT ITAIL_REF VDD VSS |
| det_rect | spice/det_rect.spice | IN OUT ITAIL DET_EN VDD VSS |
| sa_comp | spice/sa_comp.spice | INP INN CLK Q VDD VSS |
| ind_q10 | spice/ind_q10.spice | A B |
| kuro_sar | rtl/kuro_sar.sv, cosim/kuro_sar_cosim.v, spice/kuro_sar_cosim.spice | clk en cmp code[4:0] half strobe det_en done |
| top | spice/kuro.spice (kuro_analog and kuro) | RFIN RFOUT CALREF IREF EN CLK DONE CODE0..CODE4 VDD VSS |

Top-level pins:

| Pin | Use |
|---|---|
| RFIN, RFOUT | RF input and output, 50 ohm |
| CALREF | 89 mV peak at 2.44 GHz during calibration, with 50 ohm to ground outside the IP |
| IREF | 10 uA sourced from VDD, off while EN is low |
| EN | enable, high for active; low is power-down |
| CLK | 10 MHz |
| DONE, CODE[4:0] | end of calibration and the code found |
| VDD, VSS | 1.62 to 1.98 V |

## Running it

The project needs the `signoff` command, which is its sign-off: only a last line of SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN. It also needs ngspice 45 with d_cosim, Verilator and Python 3.

    make cal      # typical calibration: prints gain_db, code and settle_us among the cal figures
    make check    # unit tests, then signoff run on each configuration in signoff/

Both build the SAR library (`ngspice vlnggen`) and a Python virtual environment under build/ first. `make det-mismatch` is a long record outside CI: 200 mismatch seeds of the det bench at ff_hot, kept in doc/recorded_runs.md.

The Python in kuro/ turns ngspice output into figures (gain over whole periods, settling, Touchstone S-parameters and mu, noise figure at 290 K, intercept) and is tested in tests/. tools/gmid.py writes gm/ID tables of kit devices.

Design notes are in doc/notes/, and the review findings with the runs that cover them in doc/design_review.rst.
