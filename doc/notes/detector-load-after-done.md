# Detector load after DONE

With the larger coupling capacitor of the detector (doc/notes/detector-offset-spread.md), cal at the eight corners and crossings calibrated 14.06 to 14.34 dB, and the code found was above the sweep's nominal code at five of them. At ff with res and cap high at 85 C the search kept code 12, two above the sweep's, and the gain after DONE was 14.34 dB.

## Cause

The search balances RFOUT under the load of the OUT rectifier, but DET_EN fell at DONE and the gain was then measured with the rectifier off. The rectifier's input is mostly the gate of XMA behind XCC, and its capacitance depends on the bias. A scratch AC run of one rectifier at tt gave 0.48 pF in parallel with 1.6 kohm when on and 0.31 pF with 1.1 kohm when off (0.42 and 0.29 pF for the earlier detector). Through the 25 ohm tap, those 0.17 pF detune the output match, so the gain rose when the detectors turned off. In the cal run at tt, RFOUT was 86.7 mV at code 9 during the search and 89.6 mV after DONE with the half-LSB leg on, 0.29 dB more, where the half-LSB leg accounts for 0.13 dB. The settling figure also carried that step, since the gain moved again at DONE.

## Fix

rtl/kuro_sar.sv drives det_en from EN alone, so the detectors stay on after DONE and the LNA works into the same load that the search balanced. Only STROBE stops, so the comparator draws nothing. The detectors add 0.1 mA while EN is high, and power-down is unchanged. The benches that stand for the IP after DONE (rf and sweep) hold DET_EN high. interstage and core, which judge the LNA alone, keep the detectors off.

With C_O still at 15 um, a cal run at tt made during that change found code 9 and calibrated 13.92 dB (`signoff sim signoff/kuro.toml cal --corner tt --samples 0`), and the gain settled in 0.96 us instead of 1.40 us, because no step follows DONE. Power at tt went from 3.84 to 4.01 mW. The OUT rectifier's load also took about 0.15 dB from every code, and C_O went to 16 um to keep the reach (doc/notes/dac-range.md). With C_O at 16 um, `make check` on commit 0814dfe gave code 10, 14.05 dB, 0.76 us and 4.19 mW at tt, and 14.06 dB and 0.95 us at ff_hot (cal, extracted core). The OUT rectifier now also loads RFOUT in use, and it is nonlinear by design: IIP3 at tt fell from +2.1 to -0.6 dBm (-0.58 dBm in the iip3 run of that `make check`), which is still 9.4 dB above its stretch row. NF at tt was 2.55 dB in the rf run of the same check. The records at the crossings are in doc/recorded_runs.md.
