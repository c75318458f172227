# Drawing lna_bias

tools/draw_lna_bias.py draws the cell from the device list that tools/lna_bias_netlist.py writes, so counts, widths and finger counts follow the schematic. The first runs of Magic, netgen and the core bench found the problems below.

- Finger widths of the PMOS mirrors. To keep every pdiff within 15 um of an n-tap, the first drawing cut the mirror devices into fingers of at most 7.5 um (MPSUM 4 x 5 um instead of 2 x 10 um, MPOUT 7 x 7.07 um instead of 4 x 12.375 um). LVS matched, since it compares summed widths, but the core bench drew 4.475 mA against 4.331 mA from the schematic, with VB 2.7 mV higher. A schematic with the same finger split gave 4.475 mA too, so the cause is the kit's models, which are binned by finger width, not the wiring. Fix: every device keeps the schematic's finger width, and n-tap strips beside each PMOS group keep the 15 um fingers of MPCAS within reach of a tap. The extracted bias now gives 4.3312 mA against 4.3311 mA.
- Poly contacts off the gate bar (licon.1, licon.8). The bar under a row of fingers started 75 nm before the first gate centre, so the licon under that gate hung 10 nm past its end. Fix: the bar starts 140 nm before the first gate centre.
- A 5 nm met1 gap (met1.2) between the VSS link of each array and the met1 on the top of its ring, which starts at the first mcon. Fix: the link reaches 1 um into the ring.
- Met2 spacing (met2.2) of 130 nm between the via2 landing on the last trunk and the landing of each switch beside it. Fix: the switch column sits 1.2 um instead of 1 um right of the last trunk.
- With an odd total of DAC units, the leg left over after odd legs are paired took the position next to the centre and left a dummy there, whose gate had no way to the ring. Fix: that unit goes to the row end and its mirrored twin becomes the dummy. The script was run with base_units of 11, 12 and 14, tail_units of 24 and 28, a wider MPOUT and every leg written as one instance with m; Magic DRC and LVS passed in each case.
