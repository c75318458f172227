# Comparator kickback, hysteresis and leakage

Found while designing sa_comp in scratch decks (not kept), fixed before the det bench was written.

- A wrong decision at 1.2 mV of difference. Cause: a strong tail kicked the 0.27 pF holds by 0.3 V at the strobe. Fix: a weak tail device (0.5/2 um) keeps the pair near threshold.
- 1 mV of hysteresis. Cause: the NAND latch loaded the two StrongARM outputs differently in its two states. Fix: two inverters on each side between the StrongARM and the latch.
- 0.29 uA of leakage per detector and 0.26 uA in the comparator at ff, 85 C, close to the 0.3 uA analog share of power-down. Cause: enable and latch logic at L = 0.15 um. Fix: L = 0.5 um, which leaks 0.5 nA for both detectors and the comparator.
