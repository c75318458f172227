# Layout of the LNA core

tools/draw_lna_core.py draws lna_core in 52.0 x 21.5 um (1120 um²), and `make layout` builds it with the merged netlist that the benches simulate. From left to right the cell holds M1, C_M and M2 inside one contacted p-tap ring on VSS:

- M1 is four rows of 32 fingers and M2 four rows of 22, all 4 um wide at L = 0.15 um on shared diffusion. A contacted poly bar runs above and below every row, so that each finger is fed from both ends, and the bars between rows are shared. The bars join a met1 gate spine on the left.
- Each device has a source spine on its left and a drain spine on its right, both 2.4 um of met2, met3 and met4.
- C_M (8.5 x 8.5 um, 0.15 pF) sits 1.6 um from the M1 drain spine, with its top plate on D1. Its bottom plate is taken down to the ring on VSS.

| Port | Layer | Place |
|---|---|---|
| G | met1 | M1 gate spine |
| S | met4 | M1 source spine |
| D1 | met4 | strap from the M1 drain spine to the top plate of C_M |
| S2 | met4 | M2 source spine |
| D2 | met4 | M2 drain spine |
| VCAS | met1 | M2 gate spine |
| VSS | met1 | bottom side of the ring |

## Straps

SkyWater gives no electromigration rules, so we use the usual estimates for its aluminium, 0.65 mA/um on met1 and met2 and 1.5 mA/um on met3 and met4. At the highest code at ff_hot the drain current reaches about 7 mA, a quarter of it in each row. A row's source and drain straps are 1.3 um of met2, doubled with met3 over the part nearer the spine, where the current has gathered. A spine holds 8.8 mA from one end. The source and drain metal of each finger are only 0.26 um wide but carry no more than 0.11 mA.

## Wiring capacitance

In a first cut, every source and drain finger had met1 over its whole width, and Magic found 103 fF from D1 to S. We now put source metal over the upper half of a row and drain metal over the lower half, with both 0.6 um short of the gate bars, and let local interconnect carry the rest of each finger. That halved D1 to S and took 3 fF from D1 to G. With the first C_M of 14.4 um Magic found 213 fF in all, with D1 to S 52 fF, D2 to S2 37 fF, D1 to VSS 24 fF and D1 to G 15 fF; with the 7 um C_M of the first interstage retune it found 199 fF, and with the 8.5 um C_M of the L-match (doc/notes/interstage-match.md) it finds 201 fF, of which D1 to VSS is 12 fF. The Miller capacitance D1 to G moves the input match most.

## Input match with the drawn core

The core bench (`signoff sim signoff/kuro_core.toml core --corner C`, with `--schematic` for the schematic column; code 16, lna_pass and the inductors from their schematics, the gate resistance estimates and the wire loads between the blocks in both), run on the checkout that added the gate resistance and R_C of 7.5 squares:

| Corner | S11 schematic (dB) | S11 drawn (dB) | Gain schematic (dB) | Gain drawn (dB) | Supply schematic (mA) | Supply drawn (mA) |
|---|---|---|---|---|---|---|
| tt | -13.2 | -13.8 | 16.11 | 15.56 | 2.823 | 2.823 |
| ss_cold | -14.5 | -14.1 | 16.39 | 15.79 | 2.648 | 2.648 |
| ff_hot | -11.4 | -12.2 | 15.43 | 15.00 | 3.054 | 3.054 |

The drawn core loses 0.4 to 0.6 dB of gain to its wiring, which the DAC reach allows for (doc/notes/dac-range.md). The supply currents agree since the schematic gives M1 and M2 as 4 um fingers with m, as drawn (doc/notes/merged-legs-and-finger-width.md).

## Merged fingers

Magic extracts every finger as its own device. tools/merge_fingers.py writes each group of parallel fingers as one instance with the finger's w, m and mult equal to the count, and the junction areas and perimeters of one finger, and keeps every capacitor. Where an element's model and nets match exactly one instance of the schematic, it takes that instance's name, so the interstage benches can alter C_M on the drawn core too. The two netlists gave the same figures to every printed digit at all three corners, and one core bench at tt took about 0.5 s of ngspice CPU with the merged netlist against 1.1 s with Magic's 216 transistors.
