# Detector ripple, settling and false offset

Found while designing det_rect in scratch decks at typical (no longer kept), and fixed before the det bench was written.

- Ripple of 1.4 to 1.6 mV peak to peak on the hold with a 2 pF source capacitor. Cause: the capacitive gate current of the driven device, about 0.3 mA at 2.44 GHz, put about 10 mV of RF on the common source, and the undriven device passed it to its drain. Fix: 0.3 pF from the common source to the undriven gate, so that gate follows the source, and a 4 pF source capacitor. The det bench now shows 0.06 mV at tt and 0.13 mV at ff_hot.
- Amplitude steps left 3.7% of the step after 100 ns. Cause: the source moves with amplitude, the undriven gate followed it through its capacitances and relaxed through its bias resistor. Fix: both gates fed from one RF-quiet bias node through 1.4 and 2.5 kohm.
- A false difference of 1.1 to 1.4 mV between the two holds. Causes: RF on the gate bias reached DET_EN, which both detectors share, and a bench SIN source with a phase argument starts at a non-zero value that the operating point takes as DC. Fix: a local enable buffer in each detector with 3 pF at its output, and the bench gives the CALREF phase as a delay.
- Conversion gain of 1.62 mV/mV at ff_hot with a 1.2 pF input coupling capacitor, and 1.85 mV/mV once the bias block's tails replaced the bench's 48 uA sinks. Causes: nVt 20% higher at 85 C, low resistors, and tails made from one wide device against 1 um reference units, which gave 44.5 uA at ff_hot. Fix: 2.4 pF coupling, and each tail built from 26 copies of the reference unit, so it is 2 uA times 26 at every corner. The det bench shows 2.13 mV/mV at ff_hot (`signoff sim signoff/kuro.toml det --corner ff_hot`, schematic).
