# DAC range against the corner spread

The plan placed the typical calibrated code near 8 with I(0) about 0.3 and I(31) about 3 times the current there. With the first LNA netlist, a scratch sweep of gain against M1 current at the three corners (ideal replica bias, kit passives) showed two things the plan had not assumed.

- The gain falls steeply at low current, about 6 dB per neper of current near 0.6 times the typical current, so a range down to 0.3 times gives steps of 0.8 dB or more at the low codes, over the 0.5 dB budget.
- The spread between corners at a fixed current is about 2.3 dB (ss_cold high, ff_hot low). Half of it is the kit's passives: res_high_po moves R_C by -15 to +14% and the MIM moves by +-11%, which shifts the output tank. The rest is gm/ID with temperature.

Cause: the plan's DAC range followed an estimate of the gain curve, not the curves of this circuit at every corner.

Fix: I0 and I_LSB were set from the curves of all three corners (generator sizes in tools/lna_bias_netlist.py: ten base units, a 49.5 um output PMOS). At typical the supply current is 1.87 mA at code 0 and 6.49 mA at code 31, about 0.15 mA a step (`signoff sim signoff/kuro.toml rf --corner tt`, schematic), and ss_cold calibrates at code 4, typical at 9 and ff_hot at 22. The rf bench prints the gains at codes 0 and 31 at every corner (10.6 and 16.2 dB at tt, 11.8 and 17.2 dB at ss_cold, 8.9 and 14.4 dB at ff_hot, schematic). Code 31 at ff_hot is 0.44 dB above 14 dB, short of the plan's 0.5 dB, because the gain saturates at high current there. The crossings of the ranges (ff, hot and 1.62 V above all) have not been run yet and are on the pending list.
