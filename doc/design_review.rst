Design review
=============

The plan was reviewed before any design work, and later cases were added from a second reading of the plan and the specification. Each finding has a fix or a stated reason for none, and the run that covers it. Figures below come from schematic runs of this checkout with ``signoff sim signoff/kuro.toml BENCH`` at the three locked corners (no mismatch unless stated), and from ``signoff run`` in CI, which repeats them.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 18 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - What it showed
   * - R1
     - det_rect with no capacitor on the common source: 0.33 mV/mV instead of 2 mV/mV, offsets near 1.5 dB sigma
     - high
     - 4 pF MIM on the common source, pair in weak inversion, 0.3 pF from the common source to the undriven gate
     - det bench, project row ``det_gain`` (at least 2 mV/mV); cal
     - 2.94 (tt), 3.83 (ss_cold), 2.13 (ff_hot) mV/mV
   * - R2
     - ff_hot, 85 C, EN low, CLK running: synchroniser and clock gate draw 0.65 to 1 uA; pd with d_cosim is blind to the logic; IREF undefined in power-down
     - high
     - CLK gated with EN by one kit and2_1 at the port, ahead of the synchroniser; the bench turns IREF off with EN and lna_bias pulls IREF to VSS; DET_EN is EN AND NOT DONE
     - pd at every corner at 85 C, row ``idd_pd``
     - 4 nA (tt), 2 nA (ss_cold), 13 nA (ff_hot). The SAR still runs in d_cosim here, so its leakage is not in the figure; the gate-level SAR in pd is on the pending list
   * - R3
     - cal_gain at ff_hot with small tails and R_D: random total 2.4 mV, worst total 1.06 dB
     - high
     - tails as two arrays of 26 identical 1 um units (65 um2 each), R_D of 150 um2, pair devices of 110 um2
     - row ``cal_gain`` (8 seeds a corner); ``make det-mismatch`` (200 seeds at ff_hot, outside CI, recorded)
     - The pair offset refers to the amplitude 2.1 times, not 1.4 times, so the chain's random offset was 2.2 mV sigma at tt in 8 seeds of a scratch det run, above the 1.5 mV budget. The 200-seed run at ff_hot gives 2.35 mV sigma (0.66 dB at 3 sigma), recorded in doc/recorded_runs.md and listed as pending. cal_gain is met in CI: 24 seeds from 13.50 to 14.14 dB, mean 13.87 dB, sigma 0.18 dB
   * - R4
     - 2.44 GHz is 244 periods of 10 MHz, so hold ripple becomes a fixed error near 1 dB
     - medium
     - ripple under 0.3 mV on each hold; the 4 pF hold and the 0.3 pF source-to-gate capacitor cancel the source ripple
     - det bench, project row ``det_ripple`` (at most 0.3 mV)
     - 0.058 (tt), 0.070 (ss_cold), 0.127 (ff_hot) mV peak to peak
   * - R5
     - VCAS from 10 uA reaches 1.2 V after 0.43 us, after the first strobe; M1 in triode, wrong MSB
     - medium
     - VCAS fed with 100 uA from MPCAS, so 3.2 pF charges in about 45 ns
     - cal, whose EN rises 1 ns before CLK falls so that the short first gated pulse can start the synchroniser; project row ``vcas_wake`` (at most 1%)
     - first strobe 0.35 us after EN at ss_cold (0.45 us at tt and ff_hot); VCAS within 0.06% of its settled value there
   * - R6
     - I(0) = 0.35, I(16) = 1, I(31) = 1.9 cannot hold for a base plus binary legs; a weak corner ends below 13 dB
     - medium
     - affine DAC, base and legs from one 1 um unit; I0 and I_LSB set from the gain-against-current curves of the three corners (see the note on the DAC range)
     - rf prints the gains at codes 0 and 31 at every corner; cal prints the code
     - code 0 / code 31: 10.6 / 16.2 dB (tt), 11.8 / 17.2 dB (ss_cold), 8.9 / 14.4 dB (ff_hot). Calibrated codes 9, 4 and 22
   * - R7
     - extracted rows would run on the schematic in a configuration of kind models
     - medium
     - lna_core and lna_bias get a layout key once drawn, and a kind analog configuration with its own locked file
     - not yet: the layout is on the pending list
     - gain_cal, nf and s11 are met on the schematic only
   * - R8
     - 0.2 pF rectifier inputs, driven from 25 ohm at RFOUT and 50 ohm at a bare CALREF: 0.08 dB
     - medium
     - CALREF has an accurate 50 ohm termination outside the IP (case S2), so both rectifiers see 25 ohm
     - det bench drives both inputs through 25 ohm; project row ``det_offset`` (within 1 mV)
     - offset of the chain -0.005 mV at every corner, with no mismatch. The inputs load 0.42 pF with 2 kohm, twice the planned capacitance, the same on both sides
   * - R9
     - bias pole 20 ns and hold 10 ns in cascade at ss_cold leave 3.9% of an 8-LSB step at the strobe
     - low
     - R_B cut from 6 to 5 kohm after a scratch run of the bias block gave R_B C of 18.4 ns at ss_cold; R_D C_H of 7.6 ns at ss_cold in a scratch run of det_rect
     - cal at ss_cold, project row ``hold_settling`` (at most 1 mV at the hold)
     - 0.55 mV at ss_cold, 0.14 mV at tt; 1 mV at the hold is under 0.05 dB
   * - S1
     - the loop sets and cal measures the gain at the compressing -25 dBm tone, so small-signal gain could pass 15 dB unseen
     - medium
     - cal drops the tone to -45 dBm at 1.9 us, after DONE, and takes gain_db there; the -25 dBm gain and the compression are printed; project row ``gain_small_signal`` holds rf.gain_db to 13 to 15 dB
     - cal, rf, iip3
     - compression at -25 dBm 0.04 (tt), 0.01 (ss_cold), 0.05 (ff_hot) dB; IIP3 -2.0 dBm at tt, so the case held for the plan but not for this design
   * - S2
     - an on-chip res_high_po termination at CALREF turns its spread of +-15% into -0.7 to +0.6 dB of gain
     - medium
     - no on-chip termination; the bench places an accurate 50 ohm at CALREF like the RFOUT load, with a fixed 178.2 mV EMF behind 50 ohm at every corner
     - cal, det
     - the case held for the plan; the fix was made before lna_pass was written
