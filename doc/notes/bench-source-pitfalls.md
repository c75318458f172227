# Bench pitfalls in ngspice

- The first cal run stopped at 1.93 us with "timestep too small". Cause: a B source's pwl() keeps the slope of its last segment beyond its last point, and the tone step to -45 dBm was that last segment, so the generator EMF ran away to volts. Fix: a final point at 1 s holds the level. The two-tone deck of the iip3 bench (kuro/twotone.py) has the same guard.
- iip3 stopped at 0.6 us with "timestep too small" at a CLK edge when its step limit was 10 ps, and was moved to 20 ps, as in cal. This note then said that 20 ps held the amplitudes within 0.02 dB of 10 ps. That was wrong: the trapezoidal rule reads RFOUT at 2.44 GHz about 1% low at 20 ps, 0.10 dB at tt and 0.14 dB at ss_cold, and falls with the square of the step (doc/notes/transient-step.md). The same stops came back at round steps of 2, 3, 5, 6 and 10 ps. Every transient with the SAR in it now runs at 7.1 ps, and the fine-step parts (cal's gain window, the two tones of iip3) are runs of kuro_analog at the code found, with no SAR events in them, at 4 ps.
- At an 8 ps step a longer variant of the first two-level iip3 deck (six tone levels, run once and not kept) took steps under 1e-16 s at the CLK edge at 1.951 us, which wrdata prints as 91 rows of equal time, and the record reader refuses a scale that does not rise. A run that ends that way fails, and needs another step, not a looser reader.
- The first VCAS figure of cal read 1% off at the first strobe. Cause: VCAS carries about 12 mV of RF ripple through the M2 capacitances, and a single instant caught a peak. Fix: VB and VCAS are averaged over five RF periods before the instant.
- wrs2p writes no Touchstone file unless a vector Rbase exists in the plot of the sp run itself; one set before the sp run is not seen. kuro/rf.py sets it after every sp.
