# REF rectifier load and the calibration tap

With the output match centred, cal calibrated 0.25 to 0.35 dB low at all three corners (13.65 to 13.80 dB), one code below the code where the sweep bench crosses 14 dB. The rectifiers read RFOUT 3.3 to 3.5 mV high at every strobe, whatever the amplitude and the harmonic content, so the cause was a fixed level and not the 2nd harmonic of RFOUT (2 to 4% of the fundamental at -25 dBm).

Cause: each rectifier loads its input with about 900 ohm, mostly the gate feed resistor behind the coupling capacitor. CALREF has a 25 ohm source (178.2 mV EMF behind 50 ohm, and 50 ohm to VSS), so the REF rectifier pulls it from 89.1 to 86.6 mV. The loop balances the two rectifier inputs, and the gain is taken at the same loaded RFOUT, so it settles at 20 log(86.6 / 17.8) = 13.75 dB. The load of the OUT rectifier drops out of the result, whatever the LNA's output impedance.

Fix: a 25 ohm res_generic_po (2 x 1 um) between RFOUT and the OUT rectifier, the same source resistance that CALREF has. The loop then balances with RFOUT at the reference EMF of 89.1 mV whatever the rectifiers' load, and the ±15% spread of the resistor moves the result by about 0.4% of amplitude. cal then gave 14.11 dB at tt and 14.13 dB at ss_cold (`signoff sim signoff/kuro.toml cal --samples 0`), and 13.93 to 14.17 dB at the crossings (`make crossings`). The det bench drives both rectifiers from 25 ohm sources, so its offset figure is unchanged.
