# Drawing lna_bias

tools/draw_lna_bias.py draws the cell for its own devices only. The two unit arrays are written out as slot tables, one name a slot, and every strap and channel track sits at a fixed level, so that a reviewer can read the matching off the file. The cell is 192.6 x 64.9 um, with 900 fF of wiring capacitance in Magic's extraction.

## DAC array

The reference, base, DAC and half-LSB units are identical nfet_01v8 units of 1 x 2.5 um in one array of 3 rows of 17 slots, inside a ring of dummies (5 rows of 19 slots in the table). Every unit has its source at the bottom, on a met1 VSS bar along its row, and its drain at the top, on an li riser to a met1 track above the row. The tracks end on met2 trunks right of the ring, and the switches reach the trunks on met3.

| Group | Units | Drain | Placement |
|---|---|---|---|
| LEG0 | 1 | LEG0 | the centre slot |
| REF (MREF) | 5 | IREF | both sides of LEG0, two columns right of it, above and below the column left of it |
| BASE | 10 | LEG_BASE | pairs mirrored through the centre |
| L1 to L4 | 2, 4, 8, 16 | LEG1 to LEG4 | pairs mirrored through the centre |
| HALF | 2 in series | LEG_HALF | above and below LEG0 |
| D | 3 | VSS | above and below the column right of LEG0, and two columns left of LEG0 |

An odd group can have its centroid at the centre only if one of its units sits there or its units are not placed in mirrored pairs. LEG0 takes the centre slot, so three of the five reference units form a triangle whose centroid is the centre, and the three inner dummies fill the mirror image of that triangle. Every group, dummies included, then has its centroid at the array's centre exactly. The old generator left the reference 0.2 column and LEG0 one column off centre. The script's `check_slots` computes each group's centroid from the table, checks the unit counts and refuses the drawing if a group is off centre. tests/test_layout_and_records.py runs it and checks the counts against tools/lna_bias_netlist.py.

The half-LSB leg is two units in series (MUHALF0 on VSS, MUHALF1 on LEG_HALF), joined by HALF_MID, which has a track above the bottom row and one above the middle row. The upper unit's source drops to HALF_MID on an li riser instead of landing on the VSS bar. A DC run at tt against a unit at the same gate gave 0.45 of a unit's current for the series pair and 0.50 for the single 1 x 5.3 um device it replaces.

## Detector tails and the rest

The detector tail array has 26 slots a row in a ring of dummies, with units of 2 x 5 um. OUT and REF alternate in pairs (OUT REF REF OUT) along the lower row, and the upper row is the lower one reversed, so both tails share one centroid on the centre column. The 26 units of the tail diode fill the row above. The PMOS mirrors are interdigitated, one finger an island, with source and drain swapped in the right half of each group (five MPOUT and two MPSUM fingers, MPCAS and MPFEED, MPTAIL and MPTFEED). The script lists these orders as written. The mirror's cascodes (MPSUMC, MPOUTC), the sink copy MPSINK and the VPC diode MPVPC are groups of their own beside it, since each has nets the mirror group cannot strap. MNCAS, MSINKD, MSINK, MVPC and MOFFVPC sit in the NMOS row.

Every device outside the arrays keeps its schematic finger width, because the kit's models are binned by finger width. A first drawing of the old generator cut the PMOS mirror fingers to 7.5 um to keep them near a tap, and the core bench drew 4.475 mA against 4.331 mA. N-tap strips beside each PMOS group keep the 15 um fingers of MPCAS within reach of a tap instead.

Straps run at two fixed levels under each device row, met1 and met2, and the script names the met2 net of each group. The channel has one met1 track a net at a fixed height. A DC run of the merged netlist at tt, at code 31 with HALF, EN and DET_EN high and both tails held at 1.2 V, drew 0.41 mA from VDD and 52 uA into each tail, so VSS carries at most 0.51 mA. Even all of it in one 320 nm met2 stub would be 1.6 mA/um, under the kit's 2.8 mA/um on met1 and met2.

## Supply-step devices

The devices added for the supply step (doc/notes/supply-step.md) brought four nets to the channel beside SUMN (SUMP, OUTP, VPC and SINK), so the channel got five more tracks and the device rows sit 2 um higher. The groups that have no VDD_SWITCHED column need both of their source-drain nets strapped under the row, and the met1 strap of such a group now keeps its own left end when that lies left of the met2 strap, where the old rule could cut it short of its first column. The cell grew from 135.8 x 62.9 um (680 fF) to 192.6 x 64.9 um (900 fF), mostly in the PMOS row. Magic DRC, the KLayout deck and LVS (52 merged devices and 15 ports) passed, and `signoff run signoff/kuro_core.toml` ended SIGNOFF PASS with core_s11 from -14.19 to -12.13 dB over tt, ss_cold and ff_hot. The planted fault was moved to the script's new line numbers, and LVS still refused it (38 nfet_01v8 in the layout against 37).

## Checks

The first drawing passed Magic DRC, the KLayout deck and LVS (43 merged devices and 15 ports) with no change. `signoff run signoff/kuro_core.toml` ended SIGNOFF PASS, with core_s11 from -13.05 to -10.97 dB over tt, ss_cold and ff_hot. The planted fault tests/faults/dac_unit_open.patch leaves the first LEG4 unit without its drain riser, and LVS refused it (33 nfet_01v8 in the layout against 32, one unmatched source/drain net).

With this drawing extracted, `signoff sim signoff/kuro.toml cal --corner tt --samples 0` calibrated to code 10 with 13.91 dB, 4.33 mW, 0.21 mV of hold settling and 0.009% of VCAS error at the first strobe. The README gives 13.92 dB and 4.34 mW at code 10 for the commit before. `signoff sim signoff/kuro.toml det --corner tt --samples 0` gave 2.87 mV/mV, 0.146 mV of ripple and -0.012 mV of offset. Both runs were at tt only.
