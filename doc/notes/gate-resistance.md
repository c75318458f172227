# Gate resistance of M1 and M2

Magic extracts capacitance only, and the kit's nfet_01v8 card has rgatemod = 0, so no bench saw the gate resistance of the drawn core. tools/draw_lna_core.py now computes it from the geometry it draws (`python3 tools/draw_lna_core.py --gate-resistance`), and kuro_analog and the core bench carry it as two series resistors, labelled as estimates:

| Device | Fingers | Estimate (ohm) | Where it sits |
|---|---|---|---|
| M1 | 128 of 4 um, 4 rows | 2.267 | RG1, from net G to the gate port of lna_core |
| M2 | 88 of 4 um, 4 rows | 3.048 | RG2, from net VCAS to the gate port of lna_core |

The resistors stand outside the cell, so the merged netlist is still the one that signoff matches against the schematic and Magic's capacitance. A test holds the values in spice/kuro.spice and benches/core.sp to the script's.

## Estimate

We take the typical values of the kit's Magic technology (extract section): 48.2 ohm per square of poly, 152 ohm per poly contact, 9.3 ohm per mcon and 0.125 ohm per square of met1. Each finger is fed from a contacted bar at both ends through 140 nm of poly, so a row side is the extension plus a sixth of the channel, over the fingers of the row. Each bar is its licon row, its mcon row and its met1 strip, fed from the spine at one end (a third of the strip). The five bars meet the met1 spine at one row pitch apart, with the port at the middle bar. The script solves that network for an equal gate current from each row and returns the dissipated power over the square of the current.

For M1 the rows give about 1.0 ohm, the bars 1.0 ohm (the licon at 3.6 ohm a bar dominates) and the spine 0.25 ohm. The bars' own lateral poly and the li between stacked cuts are left out; both are under 0.05 ohm. At the res-high corner the poly sheet is 16% higher, which the estimate does not follow.

## Effect

With the resistors and the wire loads of the nets between blocks in, the rf bench at tt found code 12 (was 10) and 14.12 dB, with NF 2.67 dB (was 2.56 dB), and code 31 at ff_hot and 1.62 V fell from 15.19 to 14.91 dB on the sweep bench. R_C went from 4.6 to 7.5 squares of res_high_po, which gave 15.38 dB there and 11.95 dB at code 0 at the worst crossing (ff, res and cap high, -40 C), against 11.61 dB at 4.6 squares (sweep bench, scratch runs of this checkout's circuit).
