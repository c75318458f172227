# Gain against a supply step after DONE

The rf bench holds the calibrated code and moves VDD to 1.62 and 1.98 V (figures supply_step_low_db and supply_step_high_db). We hold the step to 0.2 dB either way at tt and at ff_hot with the code found at 1.80 V (review finding T7).

## Where the step came from

An operating-point split on the schematic at tt, code 10 with HALF, put M1's current 2.4% low at 1.62 V and 2.3% high at 1.98 V. It had three parts of similar size:

- The DAC units' drains followed SUM, and so VDD, through the switches (0.8%).
- MPOUT's drain sat at VB while MPSUM's sat at its own gate, so the PMOS ratio followed VDD (1.0%).
- M2's drain is at VDD while MR2's was at VB. D1 rose 29 mV over the range and REPLICA_MID 16 mV, and at 0.47 V across M1 its current moves 0.085% a millivolt (0.5%).

With M1's current held fixed by trimming IREF, the gain still moved -0.16 and +0.14 dB at tt and -0.22 and +0.17 dB at ff_hot. That part sits at D2 (M2's drain junction and output conductance), outside lna_bias. At ff_hot it is over 0.2 dB by itself, so a bias whose current is flat cannot meet the row there. M1's current has to rise slightly as VDD falls.

## Fix

- MNCAS, a common cascode under SUM with its gate on VCAS, holds the units' drains (SUMN) near 0.42 V. VCAS moves 20 mV over the supply range, so SUMN does too.
- MPSUMC and MPOUTC cascode the PMOS mirror from VPC, which a long lvt diode (1 x 8 um) fed by one unit sets about 1.25 V under VDD. Both mirror devices then sit 0.4 to 0.6 V under VDD at any supply.
- MR2's drain moved from VB to OUTP, the node between MPOUT and MPOUTC, which follows VDD. MR2 then sees the supply as M2 does. OUTP sits about 0.6 V under VDD, lower than M2's drain, where the drain pulls REPLICA_MID a little harder than M2 pulls D1. The replica slightly over-tracks, and M1's current falls 0.2% to 0.5% over the range, which takes back part of the step at D2.
- VB is now driven by MPOUTC and pulled down by MSINK, which sinks a copy of one MPOUT finger (MPSINK into the diode MSINKD). MPOUT has five fingers, so the replica gets four fingers' worth, as before.

## Failures on the way

- VPC from a 1 x 2 um diode left both mirror devices in triode, with 0.23 V across them. There the 10 mV by which MPOUTC's drain shifted OUTP against SUMP still moved the ratio by 1.3%. The 8 um diode gives them 0.43 V at tt.
- The units lost 3.9% of their current when their drains came down from about 1 V to 0.42 V. MPOUT's fingers went from 7.425 to 8.025 um, which makes that up (2.02 mA in M1 at tt, code 10, against 1.99 mA before).
- A fixed 2 uA unit as the VB sink, with MPOUTC at one finger, kept the supply step but slewed VB down at 2 uA into the VB decoupling. At ss_cold a step from code 16 to 8 left G 9.2 mV off at 50 ns against 0.9 mV before, and cal missed hold_settling with 7.8 mV (limit 1 mV). A diode at VB in place of the unit settled well, but took the over-tracking away, because its current follows VB and not REPLICA_MID. The mirrored sink is proportional to the code, so it discharges VB as fast as the old diode and leaves the DAC affine. Its current through MPOUTC lifted OUTP by 0.2 V, which cost the over-tracking, until MPOUTC went back to four fingers.

## Side effects

- MPSUM enters triode at code 31 and MPSUMC at code 0 at ff, because VPC is fixed while the cascode's gate voltage grows with the current. MPOUT's own device enters triode near code 31 too, so the ratio moves less than that suggests. The DAC spans a little more than before (tt: 9.69 dB at code 0 and 17.11 dB at code 31, against 9.81 and 16.79 dB).
- The cell is wider (see the layout note).

## Result

Extracted layout, code found by the cal transient. ff_hot is run at 1.80 V (`--at vdd=1.8`), and ss_cold at its own 1.62 V, so its low step is zero.

| Corner | Code | Step to 1.62 V (dB) | Step to 1.98 V (dB) | I(M1)/I(MR1) at code 0 | at code 31 |
|---|---|---|---|---|---|
| tt, before | 10 | -0.290 | +0.257 | 33.14 | 30.96 |
| tt | 10 | -0.141 | +0.120 | 31.99 | 29.94 |
| ff_hot at 1.80 V, before | 15 | -0.327 | +0.277 | 34.94 | 32.37 |
| ff_hot at 1.80 V | 15 | -0.192 | +0.152 | 32.71 | 30.58 |
| ss_cold, before | 10 | 0 | +0.528 | 32.24 | 30.22 |
| ss_cold | 8 | 0 | +0.223 | 31.64 | 29.59 |

The split comes from operating points and .sp on the schematic of lna_bias with the extracted lna_core (which agrees with the rf bench within 0.001 dB), with IREF trimmed at each supply to hold M1's current for the second column. The ss_cold row is taken from 1.80 V here, as at the other corners.

| Corner | Step (dB) | At a fixed M1 current (dB) | M1 current at 1.62 and 1.98 V |
|---|---|---|---|
| tt, code 10 | -0.141, +0.120 | -0.160, +0.139 | +0.37%, -0.37% |
| ff_hot, code 15 | -0.192, +0.152 | -0.219, +0.177 | +0.61%, -0.55% |
| ss_cold, code 10 | -0.119, +0.106 | -0.136, +0.122 | +0.33%, -0.33% |

At tt, the DAC sum moves -0.13% and +0.07% (SUMN following VCAS), the replica's share of the mirror +0.28% and -0.26%, and the replica ratio +0.22% and -0.18%. The mirror's share falls as VDD rises, because MPSINK's drain sits at the diode MSINKD while the other mirror devices sit under their cascodes, so the sink grows with VDD.

The ratios at codes 0 and 31 now sit below 32 because the drain of MR2 is higher than before. The remaining step at ff_hot is almost all at D2 (-0.22 dB at a fixed current), so a smaller step needs work on M2's drain, in lna_core and lna_pass.

## Other rows with this change

All on the extracted layout, without mismatch samples.

| Run | Result |
|---|---|
| `signoff sim signoff/kuro.toml sweep --corner ff_hot --samples 0 --at vdd=1.62` | gain at code 31 15.73 dB (15.38 dB before), largest step 0.68 dB, 0.16 dB at code 16 where 14 dB is crossed |
| `signoff sim signoff/kuro.toml pd --corner ff_hot --samples 0 --at temp=85` | 0.037 uA |
| `signoff sim signoff/kuro.toml cal --corner ss_cold --samples 0` | code 8, 13.99 dB, VCAS 0.044% off at the first strobe, hold settling 0.58 mV |
| `signoff sim signoff/kuro.toml cal --corner tt --samples 0` | code 10, 14.04 dB, 4.43 mW, VCAS 0.013% off at the first strobe, hold settling 0.20 mV |
| `signoff sim signoff/kuro.toml rf --corner tt --samples 0` | 14.14 dB, NF 2.74 dB, S11 -13.9 dB, mu 1.16, 9.69 dB at code 0, 17.11 dB at code 31 |
| the same at ff_hot, `--at vdd=1.8` | 14.09 dB, NF 3.02 dB, S11 -12.6 dB, mu 1.18, 8.59 dB at code 0, 15.97 dB at code 31 |
| the same at ss_cold | 14.13 dB, NF 2.24 dB, S11 -14.3 dB, mu 1.15, 10.39 dB at code 0, 17.48 dB at code 31 |

The model bench, det, iip3 and the mismatch samples of the calibrated-gain row were not run with this change.
