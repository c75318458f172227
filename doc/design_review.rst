Design review
=============

The plan was reviewed before any design work, and later cases were added from a second reading of the plan and the specification, and from a review of the first circuit. Each finding has a fix or a stated reason for none, and the run that covers it. Unless a row says otherwise, figures come from ``signoff run signoff/kuro.toml`` on this checkout with lna_core and lna_bias drawn and extracted, at the three locked corners without mismatch, and CI repeats them. Crossings are the five extra corners of tools/crossings.toml, run by ``make crossings`` outside CI.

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
     - 4 pF MIM on the common source, pair in weak inversion; the undriven device behind its own 250 ohm and 2.5 pF source filter, with 1 pF from that node to its gate
     - det bench, project row ``det_gain`` (at least 2 mV/mV); cal
     - 2.87 (tt), 3.60 (ss_cold), 2.20 (ff_hot) mV/mV; 2.08 to 3.77 mV/mV at the crossings
   * - R2
     - ff_hot, 85 C, EN low, CLK running: synchroniser and clock gate draw 0.65 to 1 uA; pd with d_cosim is blind to the logic; IREF undefined in power-down
     - high
     - CLK gated with EN by one kit and2_1 at the port, ahead of the synchroniser; the bench turns IREF off with EN and lna_bias pulls IREF to VSS; DET_EN follows EN (finding D8)
     - pd at every corner at 85 C with the SAR as 45 kit cells (Yosys ``write_spice`` of rtl/kuro_sar.sv), row ``idd_pd``; pd at the five crossings with the SAR in d_cosim
     - 7.2 nA (tt), 3.0 nA (ss_cold), 37 nA (ff_hot) with the logic's leakage, of which the SAR gave 0.4 nA at tt and 8.3 nA at ff_hot in the run that added the gate-level SAR; at most 37 nA at the crossings without it
   * - R3
     - cal_gain at ff_hot with small tails and R_D: random total 2.4 mV, worst total 1.06 dB
     - high
     - tails as two arrays of 26 units of 2 x 5 um on a gate bias of their own, R_D of 150 um2, driven device of 110 um2, undriven device of 220 um2 at L = 1 um, 7.2 pF coupling (finding D3)
     - row ``cal_gain`` (8 seeds a corner); ``make det-mismatch`` (200 seeds at ff_hot and ss_cold, outside CI, recorded)
     - 200 seeds of the det_offset bench give 1.42 mV sigma of the offset at ff_hot and 1.11 mV at ss_cold on commit e5f299c, under the 1.5 mV budget. cal_gain over 8 seeds a corner in ``make check``: 13.78 to 14.10 dB (tt), 13.73 to 14.32 dB (ss_cold), 13.58 to 14.20 dB (ff_hot).
   * - R4
     - 2.44 GHz is 244 periods of 10 MHz, so hold ripple becomes a fixed error near 1 dB
     - medium
     - ripple under 0.3 mV on each hold; the 4 pF common-source hold, and the source filter of the undriven device with 1 pF to its gate, keep the source ripple off the hold
     - det bench, project row ``det_ripple`` (at most 0.3 mV)
     - 0.146 (tt), 0.112 (ss_cold), 0.218 (ff_hot) mV peak to peak; up to 0.269 mV at the crossings (ss, res and cap low, -40 C)
   * - R5
     - VCAS from 10 uA reaches 1.2 V after 0.43 us, after the first strobe; M1 in triode, wrong MSB
     - medium
     - VCAS fed with 100 uA from MPCAS, so 3.2 pF charges in about 45 ns
     - cal, whose EN rises 1 ns before CLK falls so that the short first gated pulse can start the synchroniser; project row ``vcas_wake`` (at most 1%)
     - first strobe 0.35 us after EN at ss_cold (0.45 us at tt and ff_hot, where d_cosim misses the short first pulse); VCAS within 0.044% of its settled value there. With the SAR as kit cells (``make cal-gates`` on commit 77a747b, finding F1) the first strobe at tt came 0.35 us after EN, with VCAS within 0.0094%
   * - R6
     - I(0) = 0.35, I(16) = 1, I(31) = 1.9 cannot hold for a base plus binary legs; a weak corner ends below 13 dB
     - medium
     - affine DAC, base and legs from one 1 um unit; I0 and I_LSB set from the gain against code at every corner and crossing (finding D1)
     - rows ``reach_code0`` and ``reach_code31`` on rf; cal prints the code
     - see D1
   * - R7
     - extracted rows would run on the schematic in a configuration of kind models
     - medium
     - lna_core and lna_bias drawn by tools/draw_lna_core.py and tools/draw_lna_bias.py; both have their layout and extracted keys in signoff/kuro.toml; signoff/kuro_core.toml (kind analog) has its own locked row core_s11
     - ``signoff run signoff/kuro.toml`` notes only lna_pass, det_rect, sa_comp, ind_q10 and the kit cells as simulated from SPICE; ``signoff run signoff/kuro_core.toml``
     - every locked row of kuro.toml met with both cells extracted; kuro_core: Magic DRC and the KLayout deck clean, LVS match (3 and 52 devices after merging), core_s11 -13.8 (tt), -14.2 (ss_cold), -12.1 (ff_hot) dB, and the open DAC unit of tests/faults/dac_unit_open.patch refused by LVS
   * - R8
     - 0.2 pF rectifier inputs, driven from 25 ohm at RFOUT and 50 ohm at a bare CALREF: 0.08 dB
     - medium
     - CALREF has an accurate 50 ohm termination outside the IP (case S2), so both rectifiers see 25 ohm; a 25 ohm res_generic_po ahead of the OUT rectifier copies that source resistance (finding D6)
     - det bench drives both inputs through 25 ohm; project row ``det_offset`` (within 1 mV); cal
     - offset of the chain -0.011 to -0.012 mV at the three corners with no mismatch; calibrated gain 14.06 to 14.14 dB at the corners and 13.90 to 14.17 dB at the crossings
   * - R9
     - bias pole 20 ns and hold 10 ns in cascade at ss_cold leave 3.9% of an 8-LSB step at the strobe
     - low
     - R_B of 3.5 kohm (finding D7); R_D C_H of 7.6 ns at ss_cold in a scratch run of det_rect; the rectifiers' gate feed at half its first value (finding D9)
     - cal at ss_cold, project row ``hold_settling`` (at most 1 mV at the hold)
     - 0.22 (tt), 0.59 (ss_cold), 0.20 (ff_hot) mV; at most 0.91 mV at the crossings (ff, res and cap high, 85 C)
   * - S1
     - the loop sets and cal measures the gain at the compressing -25 dBm tone, so small-signal gain could pass 15 dB unseen
     - medium
     - cal takes gain_db at -45 dBm from a run at the code found after the search (finding T1); the -25 dBm gain and the compression are printed; project row ``gain_small_signal`` holds rf.gain_db to 13 to 15 dB
     - cal, rf, iip3
     - compression at -25 dBm 0.080 (tt), 0.106 (ss_cold), 0.071 (ff_hot) dB, each carrying the search step's 0.014 to 0.018 dB, against 0.038, 0.030 and 0.049 dB before the L-match; IIP3 at tt -5.48 dBm on the lower side at -40 dBm tones, IM3 slope 2.97 dB/dB to -30 dBm (the upper side -2.72 dBm, slope 3.03), against -3.00 dBm before the L-match, whose larger swing at D1 and lower current cost linearity
   * - S2
     - an on-chip res_high_po termination at CALREF turns its spread of +-15% into -0.7 to +0.6 dB of gain
     - medium
     - no on-chip termination; the bench places an accurate 50 ohm at CALREF like the RFOUT load, with a fixed 178.2 mV EMF behind 50 ohm at every corner
     - cal, det
     - the case held for the plan; the fix was made before lna_pass was written
   * - M1
     - a planted C_M fault cannot reach a simulation once lna_core is drawn
     - medium
     - the model's planted faults are slips in what it reads: L_M at a tenth in kuro_analog, whose inductors the model keeps in its own table, and C_O at a tenth in lna_pass, which the model reads from its passives run. The detector coupling capacitor at a tenth was tried and is not used, because both rectifiers are the same cell and the loop balances it out (the model's calibrated gain 13.86 dB at code 8 under it)
     - tests/faults/model_lm_tenth.patch against row ``model_gain``, tests/faults/model_co_tenth.patch against row ``model_cal_gain``; caught by ``signoff run`` (faults)
     - under L_M at a tenth the model's gain error was 0.96 dB against 0.0035 dB without it, on the model's own commit c5477d4; under C_O at a tenth the model's calibrated gain is -3.25 dB at code 31. Until finding T4 this row claimed that the L_M fault moved the model; it moved only the transistor reference
   * - M2
     - a Cgs-only input network tunes near 2.7 GHz, so the modelled gain comes out about 1 dB high
     - medium
     - first fixed by taking the extracted core's two-port at each code, which finding T5 showed agrees by construction; now every device from its operating point with the card's overlaps and the junctions (see T5 and U1)
     - model bench, row ``model_gain`` (tt) and the stretch row ``model_gain_corners``
     - see T5
   * - M3
     - CI judged on 8 cores, while a machine may have 2; the first circuit's CI took 445 core-minutes
     - high
     - cal ends 200 periods after the tone step and rf cuts its transient at 1.6 us; legs of identical units and fingers are one instance with m and mult; the extracted core goes through tools/merge_fingers.py; iip3 ends at 1.8 us
     - one cal run at tt of this checkout and of the first circuit side by side; the whole .ci/run on a clean clone
     - cal at tt 103.3 s against 222.5 s of user CPU beside it, a ratio of 0.46, on commit bfd1a6a; ``.ci/run`` on a clean clone 65 core-minutes on commit 113eae6. With the search at 7.1 ps and the window runs of T1, one cal run at tt takes 251.8 s against 99.8 s for commit 77a747b beside it, and ``make check`` on commit e5f299c took 179 core-minutes and 28 minutes on 8 cores (see U5)
   * - M4
     - the calibration budget as built sums to about 1 dB, compression included
     - high
     - every term measured at each corner and crossing; see D3 for the offset
     - doc/recorded_runs.md, sections Calibration budget and Model records
     - worst total 0.59 to 0.63 dB at the three corners and 0.59 to 0.72 dB at the crossings, all under 0.9 dB, with the noise estimate of T13 in quadrature (``make tables`` on commit e5f299c); the model's 10,000 draws a corner, with the transistors' compression at each code, gave 13.43 to 14.61 dB on commit 77a747b, every draw within 13 to 15 dB, and were not rerun
   * - M5
     - DAC reach at the crossings shown on the schematic only, while extraction takes gain from the M1 drain and gate
     - medium
     - the crossings run on the drawn core; the miss at ff_hot and 1.62 V is a project row
     - ``make crossings``, row ``reach_code31_low_supply``
     - extraction took about 0.6 dB from every code, and the reach was set with it (D1)
   * - D1
     - DAC reach: code 31 gave 14.4 dB at ff_hot and 14.2 dB at ff_hot and 1.62 V; code 0 gave 14.2 dB at ff, res and cap high, -40 C
     - high
     - R_C of 4.6 squares (about 1.4 kohm), L_C 7.0 nH, ten base units and a 29.7 um output PMOS; C_O 16 um, with the OUT rectifier's load on RFOUT (doc/notes/dac-range.md)
     - rows ``reach_code0``, ``reach_code31`` (rf, three corners) and ``reach_code31_low_supply`` (sweep, ff_hot at 1.62 V); ``make sweep``; ``make crossings``
     - code 0 at most 10.39 dB and code 31 at least 16.16 dB at the corners; 11.32 dB and 15.73 dB at the worst crossings; steps where 14 dB is crossed 0.16 to 0.33 dB (doc/notes/dac-range.md); R_C is now 7.5 squares for the gate resistance (T6)
   * - D2
     - interstage match: the specification claims gain without added noise figure, and the bench printed only gain
     - medium
     - the interstage bench prints NF with and without the match at every corner; C_M cut to 0.1 pF after the L_M and C_M sweep (doc/notes/interstage-match.md)
     - rows ``interstage_gain`` (at least 0.5 dB) and ``interstage_noise`` (at most 0 dB); ``make interstage-sweep``
     - the match adds 0.91 (tt), 1.11 (ss_cold), 0.69 (ff_hot) dB and takes 0.02 dB off the NF; in the sweep on a checkout before 113eae6, 0.1 pF gave 0.49 dB more gain and 0.19 dB less NF than 0.43 pF at tt; the input match limits L_M
   * - D3
     - detector offset at ss_cold had not been measured, and the ff_hot record gave 2.35 mV sigma against 1.5 mV
     - high
     - measured at ss_cold; 7.2 pF coupling, the undriven device at L = 1 um (220 um2) behind its own source filter, a 20 pF gate-bias step capacitor and a 48 um TOP driver; tails of 26 units of 2 x 5 um on a gate bias of their own, fed by a copy of IREF through a PMOS mirror (doc/notes/detector-offset-spread.md)
     - ``make det-mismatch`` (200 seeds of the det_offset bench at ff_hot and ss_cold); ``make tables``
     - 1.42 mV sigma at ff_hot and 1.11 mV at ss_cold on commit e5f299c (1.37 and 1.05 mV on commit 113eae6), so row det_offset_spread is met at both (the first fix gave 1.68 and 1.31 mV, against 2.17 and 1.61 mV before). Of the six attempts, four were not kept: three larger rectifier devices broke ``det_gain`` or ``det_ripple``, and the large tails on IREF broke ``hold_settling`` at ss_cold (8.37 mV) through their gate load. The kept tail bias needed the gate feed fix of D9. CI does not run this row (about 260 core-minutes)
   * - D4
     - crossings of the specification's ranges had not been run
     - medium
     - ``make crossings``: sweep, det, pd, interstage, cal and rf at the three corners and five crossings (fast and hot at 1.62 V; ss with res and cap low and ff with res and cap high, each at 85 C and -40 C)
     - doc/recorded_runs.md, section Crossings
     - every block works and every row these benches feed is met at every crossing; the two reach misses of the first DAC were mended (D1), and so was the miss of code 31 at ff_hot and 1.62 V that the detector load caused (D8)
   * - D5
     - CI cost: 31 whole-circuit transients of 190 to 370 s in every run
     - high
     - as M3
     - as M3
     - as M3
   * - D6
     - the REF rectifier's own load lowered the CALREF amplitude by 2.8%, so the loop balanced 0.25 dB low
     - medium
     - 25 ohm res_generic_po ahead of the OUT rectifier, the source resistance of CALREF, so RFOUT balances at the reference EMF whatever the rectifiers' load
     - cal at every corner and crossing
     - the loop balanced 0.25 to 0.35 dB low before; after the tap 14.11 to 14.21 dB at the corners in the run that added it (doc/notes/calibration-tap.md), and 14.06 to 14.14 dB at the corners on this checkout (see R8)
   * - D7
     - after the DAC change, the gate node settled with 19 ns at ss_cold and the hold moved 1.05 mV after the strobe
     - medium
     - R_B from 5 to 3.5 kohm (doc/notes/hold-settling-at-ss-cold.md)
     - row ``hold_settling``
     - 0.22 (tt), 0.59 (ss_cold), 0.20 (ff_hot) mV; at most 0.91 mV at the crossings (ff, res and cap high, 85 C)
   * - D8
     - DET_EN fell at DONE, and the OUT rectifier's input capacitance fell from 0.48 to 0.31 pF with it, so the gain after DONE was 0.15 to 0.3 dB above the level the search had balanced (14.34 dB at ff, res and cap high, 85 C)
     - medium
     - the SAR drives det_en from EN alone, so the detectors stay on after DONE; C_O from 15 to 16 um for the reach with that load (doc/notes/detector-load-after-done.md)
     - cal and rf at every corner and crossing; rows ``reach_code31`` and ``reach_code31_low_supply``
     - calibrated gain 13.92 to 14.23 dB over the corners and crossings on commit 2d9051f; gain settled 0.68 to 1.17 us after EN, against up to 1.40 us before the change; 0.1 mA more while EN is high; IIP3 with the rectifier on RFOUT in S1
   * - D9
     - with the detector tails on a gate bias of their own (D3), the hold difference at the second strobe was 1.16 mV short of its settled value at ff with res and cap high and 85 C, and 1.10 mV at -40 C
     - medium
     - the rectifiers' gate feed resistors halved, and the TOP capacitor from 3 to 6 pF for the ripple that the lower resistors let through (doc/notes/hold-settling-with-tail-bias.md)
     - cal at every corner and crossing, project rows ``hold_settling`` and ``det_ripple``
     - at most 0.91 mV at the crossings and 0.59 mV at the corners; ripple at most 0.218 mV at the corners and 0.269 mV at the crossings
   * - F1
     - the cal bench raises EN 1 ns before CLK falls for the earliest first strobe, but the SAR in d_cosim takes no edge from that short gated pulse at tt and ff_hot, so row ``vcas_wake`` saw the strobe one clock later than kit cells would
     - low
     - none in the bench, which keeps d_cosim for its speed; the earliest strobe at tt is covered by a record with the SAR as kit cells (doc/notes/first-clock-pulse-in-d-cosim.md)
     - ``make cal-gates`` (outside CI)
     - on commit 77a747b (20 ps search): kit cells code 10, 13.92 dB, first strobe 0.35 us after EN, VCAS within 0.0094%; d_cosim code 10, 13.92 dB, first strobe 0.45 us. Not rerun on this checkout
   * - F2
     - M1's cubic term alone expands the gain at every code, while the whole circuit compresses by up to 0.04 dB at the tone above code 7, so a model search at the tone with the cubic term ends one code low
     - low
     - the model's calibrated-gain record takes the compression at each code from a transistor run of kuro_analog (benches/compression.sp); the model's own figure is printed beside it. With the model from operating points the search still ends one code low with the cubic term alone, and with the compression deck's figures it matches cal at tt and ff_hot and ends one code low at ss_cold
     - ``make model-record``
     - with the cubic term alone the model's search ends at codes 10, 8 and 14 against cal's 10, 9 and 14, and with the transistors' compression at 10, 9 and 14; the model misses 0.02 to 0.07 dB of compression at the tone above code 7 (doc/recorded_runs.md, section Model records)
   * - F3
     - Icarus 13 returned 1 from ``$isunknown`` on a concatenation of known outputs, which would count unknowns that are not there
     - low
     - the reset test checks each output on its own, and first checks that ``$isunknown`` flags an x and a z
     - logic bench, row ``logic_reset``
     - 0 unknowns over 390 checks; the SAR fault (tests/faults/sar_wrong_decision.patch) gives 288 failed checks of 15,142 in the Verilator bench
   * - F4
     - the kit's fastest sky130_fd_sc_hd Liberty view is at 1.95 V, 30 mV below the IP's highest supply, so the flow's fast corner does not reach 1.98 V
     - low
     - none possible within the kit; the hold slack at the fast corner is 0.158 ns with a 0.1 ns hold margin in the flow
     - flow bench, rows ``flow_setup``, ``flow_hold``, ``flow_violations``
     - setup 8.82 ns (slow), hold 0.158 ns (fast), no routing, DRC or antenna violation; the SAR's own leakage at 1.98 V and 85 C is in pd (R2)
   * - T1
     - the cal transient's 20 ps step read RFOUT 1% low (13.92 dB at code 10 at tt against rf's 14.01 dB), and the loop balanced on the same low RFOUT while the CALREF path is resistive
     - serious
     - the search at 7.1 ps and gain_db from a second run of kuro_analog at the code found at 4 ps, which the same mismatch sample is checked for through VB; rf reads its code from the same search; the note on bench pitfalls corrected (doc/notes/transient-step.md)
     - cal and rf at every corner, rows ``function_tt``, ``function_corners``, ``cal_gain``, ``gain_cal``; whole searches at 4.9, 7.7, 9.7 and 20 ps at tt and ss_cold (Recorded runs outside CI, section Step of the calibration search)
     - the search balances 0.014 dB (tt) and 0.018 dB (ss_cold) low at 7.1 ps against 0.11 and 0.14 dB at 20 ps, which kept one code more at ss_cold; cal's gain_db within 0.002 dB of rf's S21 at the same code at the three corners; round steps of 5 and 10 ps stopped ngspice with "timestep too small" at SAR events, so the step is not a divisor of the deck's edge times; one cal run takes 2.5 times the CPU of the 20 ps run beside it
   * - T2
     - IIP3 depended on the drive: -0.32 dBm from -20 dBm tones, -2.54 dBm from -30 dBm tones, IM3 rising 12.6 dB for 10 dB
     - moderate
     - the iip3 bench runs the cal search, then two tones at the code found at -40 and -30 dBm in one run of kuro_analog at 4 ps; it prints both sides at both levels and refuses the intercept where either IM3 slope is further than 0.3 from 3 dB/dB; the lower side at the lower level is reported
     - iip3 at tt, stretch row ``iip3``; tests/test_twotone.py
     - see S1 for the figures; at -20 dBm the products were no longer third order (slopes 2.25 and 1.11 from -30 dBm), and at an 8 ps step the upper product rose 2.56 dB/dB from -40 to -30 dBm, so both were refused
   * - T3
     - the IIP3 DONE guard compared DONE with half its own maximum, so a run with no SAR (DONE at 4.6 nV) passed at an uncalibrated code
     - moderate
     - one search helper (kuro/cal.py ``search``) serves cal, rf and iip3, and DONE must stay above 0.7 of the supply through the last 100 periods of the search, where the code is read
     - tests/test_twotone.py (DONE at 4.6 nV, 0.69 of the supply and a 1 ns drop fail; 0.71 of the supply passes)
     - every case as expected
   * - T4
     - the planted model fault (L_M at a tenth in spice/kuro.spice) moved no model figure; only the transistor reference moved
     - moderate
     - a project row on the model's own calibrated gain at tt, ``model_cal_gain`` (13 to 15 dB), and a fault in a block the model reads from its block runs, C_O at a tenth in lna_pass; the L_M fault is kept against ``model_gain`` (see M1)
     - ``signoff run signoff/kuro.toml`` (faults)
     - see M1
   * - T5
     - the model re-solved the extracted core's own 8-port admittance, so its 0.03 dB agreement held by construction; where it had to predict it missed (IIP3 -2.2 against -0.32 dBm, the search one code off at ss_cold, the Q record never run on transistors)
     - serious
     - kuro/model.py takes each device from its operating point at each code (gm, gds, gmb, the intrinsic capacitances, the card's overlaps times the width, capbd and capbs, the card's diffusion resistances), lna_core's wiring and C_M from the merged netlist, the gate resistors and wire loads, in closed forms of the input network, the interstage, the output match and the NF terms (M2's noise through the interstage included); no admittance of the core enters it; inductor Q is a parameter of the whole circuit (``--at inductor_q=N``)
     - model bench, rows ``model_gain``, ``model_gain_corners`` and ``model_cal_gain``; tests/test_device.py (M1 alone against .ac); tools/model_elements.py; ``make model-q`` (transistors at Q = 5 at tt and Q = 7 at ff_hot)
     - gain error 0.0033 (tt), 0.0033 (ss_cold), 0.0019 (ff_hot) dB in ``make check``, which a linear model of the same BSIM4 derivatives should give once every element is in; taking out one element moves it by up to 2.86 dB (overlaps), 0.95 (junctions), 0.61 (core wiring), 0.26 (C_M), 0.22 (gate resistors); at Q = 5 at tt the transistors end at code 31 with 13.41 dB, out of reach, and the model's Q record, which keeps the Q = 10 bias, says 13.76 dB; the datasheet now asks for Q of at least 7
   * - U1
     - ngspice reports the intrinsic charge derivatives only, so a model from cgs, cgd, cgb, cdb and csb alone misses Cgd almost wholly in saturation and the drain junction
     - serious
     - the overlaps from the card times the width (126 fF each for M1's cgso and cgdo at tt) and capbd and capbs added apart
     - tests/test_device.py: M1 from the schematic at its code-10 bias at tt, its two-port Y against ngspice's .ac
     - every entry within 0.05%, held to 0.2% by the test; without the overlaps Y12 is off by 100%, Y11 by 42% and Y22 by 39%, without the junctions Y22 by 51%
   * - T6
     - no bench saw M1's gate resistance (about 2 ohm); with it the interstage gain fell 0.18 dB, NF rose 0.14 dB, and code 31 at ff_hot and 1.62 V fell to 15.01 dB against its 15 dB row
     - serious
     - tools/draw_lna_core.py computes the gate resistance of M1 (2.27 ohm) and M2 (3.05 ohm) from its fingers, bars, contacts and spine with the kit's typical sheet and contact values; kuro_analog and the core bench carry them as RG1 and RG2 outside the cell, labelled estimates; R_C from 4.6 to 7.5 squares restores the reach (doc/notes/gate-resistance.md)
     - tests/test_layout_and_records.py (hand sum of M1, the values in both netlists); every RF row; row ``reach_code31_low_supply``
     - code 31 at ff_hot and 1.62 V 14.91 dB with the resistors at 4.6 squares, 15.38 dB at 7.5 squares; code 0 at most 11.95 dB at the worst crossing (sweep bench)
   * - T7
     - the replica did not track at code 0 at ff_hot (I(M1)/I(MR1) 35.2 against 32), and M1's current rose about 5% from 1.62 to 1.98 V at a fixed code
     - moderate
     - rf prints the mirror ratio at codes 0 and 31 and the gain change for a supply step to 1.62 and 1.98 V at the code found. The step was -0.29 and +0.26 dB at tt, of which the DAC sum, the PMOS mirror and the replica gave similar shares and M2's drain at VDD about 0.16 dB. MNCAS cascodes the DAC sum at VCAS, MPSUMC and MPOUTC cascode the PMOS mirror, and MR2's drain moved to the mirror's cascode node so that the replica sees the supply as M2 does (doc/notes/supply-step.md)
     - rf at every corner (printed, no row); rf at ff_hot with the code found at 1.80 V outside CI
     - -0.140 and +0.118 dB at tt, +0.223 dB at ss_cold from 1.62 to 1.98 V and -0.345 dB at ff_hot from 1.98 to 1.62 V (rf on commit 7356375); -0.192 and +0.152 dB at ff_hot from 1.80 V on commit e5f299c; mirror ratios 29.7 to 32.6; what remains is the part at M2's drain (-0.22 dB at ff_hot with M1's current held), so ff_hot has almost no margin, and no row holds it
   * - T8
     - with 1.7 nH and 0.19 pF at D1 the interstage resonates near 8.9 GHz and acts as a series inductor, so C_M costs gain and there is no match to trim
     - moderate
     - R_D1 (131 to 145 ohm) and Y_S2 measured at each corner (benches/interstage_impedance.sp); the shunt arm of the L-match is already at D1 through Cgd and the tuned input, and the full match (about 4.5 nH, no MIM) leaves S11 at -7.5 dB, so the section was swept with L_B re-centred at each point and sized for the most gain with S11 at most -10 dB and no added NF: L_M 3.0 nH with about 0.15 pF of shunt MIM; the PMOS mirror narrowed so the codes found stay near the middle (doc/notes/interstage-match.md, doc/notes/dac-range.md); the trim bank and L_B of 7.0 nH follow from U6
     - ``make interstage-sweep``, rows ``interstage_gain`` and ``interstage_noise``
     - the match adds 1.35 (tt), 1.65 (ss_cold) and 1.00 (ff_hot) dB at TRIM = 100 against 0.69 to 1.11 dB before, with -0.05 to -0.06 dB of NF; the row rose from 0.5 to 0.8 dB; supply current at the calibrated code at tt 2.29 mA against 2.46 mA (README, section Interstage match)
   * - T9
     - no wire loads on the nets between the blocks (G, D2, S, D1, S2, RFOUT_TAP) or inside sa_comp (DP, DN, TAIL)
     - moderate
     - route-length estimates at 0.1 fF/um: 6 fF on G, 5 fF on S, 8 fF on each of D1, S2 and D2, 4 fF on the tap; 1 fF on each of DP, DN and TAIL
     - every bench of kuro_analog and the core bench
     - included in every figure of this checkout
   * - T10
     - tools/draw_lna_bias.py was a 775-line generator with a channel router and general centroid functions; it left the reference 0.2 column and LEG0 one column off centre and drew the half-LSB leg as one 1 x 5.3 um device
     - moderate
     - explicit slot tables and fixed straps for this cell, with a check that every group's centroid is the array's centre; the half-LSB leg as two units in series (doc/notes/lna-bias-layout.md)
     - ``signoff run signoff/kuro_core.toml`` (DRC, LVS, core_s11, the open DAC unit refused by LVS); tests/test_layout_and_records.py
     - every group of the DAC array at (0, 0) columns and rows from the centre; cell 135.8 x 62.9 um, 680 fF of wiring; the script is 707 lines, most of them the device rows, mirrors and switches drawn as before
   * - T11
     - documents quoted figures of earlier checkouts as this checkout's
     - moderate
     - rerun on this checkout where the figure is current (core layout, S21 against code, crossings, DAC range), the commit named where it is history (detector load after DONE, merged legs, the interstage sweep)
     - the documents themselves
     - as listed
   * - T12
     - ``make cal`` on a fresh clone failed, because the target did not build the layout that the cal bench reads
     - moderate
     - every make target builds what it uses (cal, det-mismatch and layout-plots now build the layout or the venv); ``make cal`` runs one calibration at tt without mismatch and prints its figures
     - ``make cal`` on a clean clone
     - see the CPU row
   * - T13
     - the rectifiers' and the comparator's noise at each strobe was in no budget
     - moderate
     - an estimate from .noise: both rectifier pairs held at the 89 mV balance, the hold difference integrated over its bandwidth and referred to the amplitude, plus the comparator pair's noise over its integration time (``make det-noise``)
     - doc/recorded_runs.md, section Calibration budget
     - 0.28 mV (tt), 0.20 mV (ss_cold), 0.41 mV (ff_hot) sigma at the amplitude, an estimate, added in quadrature to the offset sigma in the budget
   * - U5
     - the CPU budget carried neither the finer step of T1 nor a trim search: the 31 search transients were 48 of 65 core-minutes, and 8 ps costs about 2.4 times
     - moderate
     - the step chosen at ss_cold (7.1 ps) and costed; the fine-step parts in short runs of kuro_analog without the SAR; no trim search in CI; .ci/run measured against 200 core-minutes
     - ``.ci/run`` on a clean clone (README, section CPU)
     - ``.ci/run`` on a clean clone of commit e39e0a8 with an empty HOME took 196.5 core-minutes and 31.8 minutes on 8 cores; with the shorter search deck, the skip bench and the trim bank, ``.ci/run`` on a clean clone of commit 0337b66 took 153.4 core-minutes and 25.0 minutes on 8 cores
   * - U2
     - a trim search inside the IP would take about 5 us against the 2 us wake-up, and EN low would clear its result
     - serious
     - static TRIM pins that the radio holds; the radio finds the trim once over ordinary wake-ups by reading CODE[4:0] (doc/notes/interstage-trim.md)
     - ``make trim-procedure`` outside CI; every bench drives TRIM = 100
     - no trim search runs in the IP or in CI; see U4 for the procedure's result
   * - U3
     - a full L-match at the M2 source was expected to expose M2's channel noise and add about 0.2 dB of NF
     - serious
     - the section sized for the most gain with the NF that the match adds at most 0 dB (row ``interstage_noise``); M2's noise through the interstage is an NF term of the model
     - ``make interstage-sweep``, rows ``interstage_noise`` and ``nf``
     - did not bind: R_S2 is 39 to 51 ohm, 1.4 to 1.8 times 1/gm2, and the added NF falls as L_M rises; S11 limits the section instead (-7.1 to -7.9 dB at the full match); added NF -0.05 to -0.06 dB at TRIM = 100 and at most -0.026 dB at any trim
   * - U4
     - the trim's whole benefit is under one bias step, so several trims tie on the lowest code and a first-or-last rule keeps a trim off centre
     - moderate
     - the radio keeps the midpoint of the first and last trims that reach the lowest code, rounded towards 100, and 100 if all tie (kuro/cal.py ``kept_trim``, with a test)
     - ``make trim-procedure`` at ss_cold and fast and hot at 1.62 V, outside CI; tests/test_cal.py
     - on commit 7356375, ss_cold: code 8 at TRIM = 000 and 9 at the other seven, so 000 is kept, 0.085 dB at a fixed code and 1.3% of supply current at 14 dB against 100, 0.020 dB more NF; fast and hot at 1.62 V: code 18 at every trim, so 100 is kept; the model's record over the MIM spread at tt keeps 000 or 001 and saves 0.9 to 2.2% of M1's current
   * - U6
     - with L_M at 3.0 nH the gain against the shunt capacitance has no peak that S11 allows, so a procedure led by the lowest code walks to the least capacitance: with the bank of the study's point and L_B at 6.6 nH, TRIM = 000 to 011 gave S11 of -9.35 to -9.92 dB at ff_hot and the procedure kept 010 fast and hot at 1.62 V
     - serious
     - a sweep of L_B and L_M against the fixed MIM gave the window in which S11 is at most -10 dB and the added NF at most 0 at all three corners; L_B back to 7.0 nH and the bank narrowed to 14 fF a step over a 69 fF fixed MIM, so that every trim lies inside it (doc/notes/interstage-trim.md)
     - rf and interstage at TRIM = 100 in CI; S11 and the interstage rows at every trim in a scratch deck on commit 7356375, recorded in the note
     - S11 -10.28 to -11.95 dB, match gain 0.92 to 1.73 dB and added NF -0.026 to -0.093 dB over every trim and the three corners; the nominal gain at a fixed code cost about 0.1 dB
   * - U7
     - the plan put the M1 drain side of D1 at about 0.09 to 0.19 pF; it measures 0.33 to 0.39 pF with the gate held and about 0.73 pF at 2.44 GHz, since Cgd carries D1 onto the tuned input
     - moderate
     - the first trim bank, sized for 0.9 pF from that estimate, missed both interstage rows (-0.18 dB and +0.36 dB at TRIM = 100, tt) and was resized from the impedance deck's figures
     - benches/interstage_impedance.sp (``make interstage-sweep``), benches/trim_bank.py
     - R_D1 131 to 170 ohm and R_S2 39 to 51 ohm against the plan's 200 to 400 and 15 ohm
   * - U8
     - the logic bench's check that no output moves while EN is low raced EN's fall in Verilator and passed only by process order; widened to both EN edges it failed
     - moderate
     - the bench's tasks record the time before they move EN (doc/notes/en-edges-in-the-logic-bench.md)
     - logic bench, row ``logic_bench``
     - 30600 checks, 0 failures, with SKIP at every cycle and EN dropped at every edge in both modes; the planted SAR fault gives 438 failures
   * - U9
     - tone, CALREF typical only; EN at power-up unstated
     - moderate
     - datasheet: gain moves dB for dB with both, 0.18 dB left; EN low until VDD in range
     - calibration budget, reset test
     - 0.82 dB worst; 0 unknowns at power-up, EN low
