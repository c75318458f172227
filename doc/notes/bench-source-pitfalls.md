# Bench pitfalls in ngspice

- The first cal run stopped at 1.93 us with "timestep too small". Cause: a B source's pwl() keeps the slope of its last segment beyond its last point, and the tone step to -45 dBm was that last segment, so the generator EMF ran away to volts. Fix: a final point at 1 s holds the level. iip3.sp has the same guard.
- iip3 stopped at 0.6 us with "timestep too small" at a CLK edge when its step limit was 10 ps. Fix: 20 ps, as in cal. The intercept is measured by correlation over 200 ns of whole periods, where 20 ps steps hold the amplitudes within 0.02 dB of 10 ps steps (scratch run of the LNA at -25 dBm).
- iip3 now runs at 8 ps, the step of the calibration search (review finding T1), and completed on the checkout that moved it there. A longer variant of the deck (six tone levels, run once and not kept) took steps under 1e-16 s at the CLK edge at 1.951 us, which wrdata prints as 91 rows of equal time, and the record reader refuses a scale that does not rise. A run that ends that way fails, and needs a shorter window or another tone level, not a looser reader.
- The first VCAS figure of cal read 1% off at the first strobe. Cause: VCAS carries about 12 mV of RF ripple through the M2 capacitances, and a single instant caught a peak. Fix: VB and VCAS are averaged over five RF periods before the instant.
- wrs2p writes no Touchstone file unless a vector Rbase exists in the plot of the sp run itself; one set before the sp run is not seen. kuro/rf.py sets it after every sp.
