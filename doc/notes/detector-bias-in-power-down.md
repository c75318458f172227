# Detector bias on in power-down

The first pd run of the whole circuit drew 2.6 uA at tt and 3.2 uA at ff_hot, at 85 C, against the limit of 1 uA (`signoff sim signoff/kuro.toml pd`, schematic).

Cause: the SAR reset DET_EN high, so that the detectors would be on from the moment EN rises. Each det_rect feeds its gate bias divider (1.44 Mohm) from an inverter on DET_EN, and that divider has no other enable, so both dividers drew 1.25 uA each while EN was low.

Fix: rtl/kuro_sar.sv drives det_en as en AND NOT done, so DET_EN is low whenever EN is. The detectors still come up with EN, and the pd figure fell to 4 nA at tt and 13 nA at ff_hot. The SAR still runs in d_cosim in this bench, so its own leakage is not in the figure until the gate-level netlist replaces it.
