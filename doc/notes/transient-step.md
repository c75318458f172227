# Transient step and the calibrated gain

ngspice integrates with the trapezoidal rule, which holds the amplitude of a tone but moves the reactances of every L and C by about (w h)^2 / 12 for a step h. At 2.44 GHz a 20 ps step read RFOUT about 1% low, so cal's gain came out 0.08 to 0.15 dB under rf's S21 at the same code. The loop itself balanced on that low RFOUT, since the CALREF path is resistive and has no such error, and the note on bench pitfalls wrongly said that 20 ps was within 0.02 dB of 10 ps.

## What was run

Whole searches of the cal bench (`signoff sim signoff/kuro.toml cal --corner C --samples 0`) on the circuit with the gate resistance and wire loads in and R_C at 7.5 squares, with only the step changed. The tone gain is taken over the last 100 periods, after DONE, under the -25 dBm tone that the search balanced.

| Step (ps) | tt code | tt tone gain (dB) | ss_cold code | ss_cold tone gain (dB) | CPU of one run at tt (s) |
|---|---|---|---|---|---|
| 9.7 | 10 | 14.024 | 9 | 14.035 | 181 |
| 7.7 | 10 | 14.034 | 9 | 14.047 | 213 |
| 4.9 | 10 | 14.043 | 9 | 14.060 | 335 |

The three points follow g0 - k h^2 to 0.001 dB, with k = 0.00027 dB/ps^2 at tt and 0.00036 dB/ps^2 at ss_cold, so at 7.7 ps the loop balanced 0.016 dB (tt) and 0.021 dB (ss_cold) below the amplitude it was meant to, and at 20 ps 0.11 and 0.14 dB. The code found did not move at any of the three steps. An earlier set of the same runs on the circuit with R_C at 4.6 squares found code 12 at tt at both 20 and 8 ps, and codes 11 and 10 at ss_cold at 20 and 8 ps, so there the 20 ps bias did move the code.

Round steps failed. At 10 ps the search stopped with "timestep too small" at 0.50 us (ss_cold) and 0.80 us (tt), and at 5 ps at 0.55 us at both, each at a clock edge or 300 ps after one, where the SAR's outputs change. With the SAR's output delay at 1 ns the 5 and 10 ps runs stopped 1 ns after a clock edge instead. Runs at 4.9 and 9.7 ps passed the same places. We did not trace the cause inside ngspice's event handling; the steps chosen are not divisors of the deck's edge times.

## Fix

- The search runs at 7.1 ps, which keeps the loop's balance within 0.018 dB at ss_cold (0.014 dB at tt), and ends 100 periods after DONE at 1.6 us. rf reads its code from the same run.
- cal is a command bench (benches/cal.py). After the search, a second run holds kuro_analog at the code found with the half-LSB leg on, as after DONE, and takes gain_db from 200 periods at -45 dBm at a 4 ps step (0.005 dB at ss_cold). It starts from the operating point and needs 122 ns.
- Both runs expand the analog blocks in the same order, so they draw the same mismatch sample. cal.py refuses the window when its VB differs from the search's by more than 0.1 mV: in the runs at tt with two mismatch samples, the two VB agreed within 1.1 uV, while the samples differed from each other by up to 1.5 mV.
- Supply power is now the whole circuit's under the -25 dBm tone after DONE, over the last 100 periods of the search, and compression is gain_db less the tone gain, so it carries the search's 0.014 to 0.018 dB.
