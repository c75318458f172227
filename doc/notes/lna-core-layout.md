# Layout of the LNA core

tools/draw_lna_core.py draws lna_core in 57.9 x 21.5 um (1247 um²), and `make layout` builds it with the merged netlist that the benches simulate. From left to right the cell holds M1, C_M and M2 inside one contacted p-tap ring on VSS:

- M1 is four rows of 32 fingers and M2 four rows of 22, all 4 um wide at L = 0.15 um on shared diffusion. A contacted poly bar runs above and below every row, so that each finger is fed from both ends, and the bars between rows are shared. The bars join a met1 gate spine on the left.
- Each device has a source spine on its left and a drain spine on its right, both 2.4 um of met2, met3 and met4.
- C_M (14.4 x 14.4 um) sits 1.6 um from the M1 drain spine, with its top plate on D1. Its bottom plate is taken down to the ring on VSS.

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

In a first cut, every source and drain finger had met1 over its whole width, and Magic found 103 fF from D1 to S. We now put source metal over the upper half of a row and drain metal over the lower half, with both 0.6 um short of the gate bars, and let local interconnect carry the rest of each finger. That halved D1 to S and took 3 fF from D1 to G. Magic's figures for the cell as drawn, 213 fF in all:

| Nets | fF | Nets | fF |
|---|---|---|---|
| D1 - S | 52.3 | G - VSS | 15.2 |
| D2 - S2 | 36.5 | S2 - VCAS | 13.1 |
| D1 - VSS | 24.4 | VCAS - VSS | 11.3 |
| G - S | 17.4 | D2 - VCAS | 10.4 |
| D1 - G | 14.7 | others | 18.2 |

D1 to VSS adds 6% to C_M. The Miller capacitance D1 to G moves the input match most, so it costs about 2 dB of S11 alone.

## Input match with the drawn core

The core bench (`signoff sim signoff/kuro_core.toml core --corner tt,ss_cold,ff_hot --samples 0`, lna_bias from its schematic) gives:

| Corner | S11 schematic (dB) | S11 drawn (dB) | Gain schematic (dB) | Gain drawn (dB) | Supply schematic (mA) | Supply drawn (mA) |
|---|---|---|---|---|---|---|
| tt | -17.4 | -15.0 | 15.60 | 15.57 | 4.33 | 4.33 |
| ss_cold | -20.3 | -15.8 | 16.66 | 16.62 | 4.12 | 3.93 |
| ff_hot | -13.4 | -12.9 | 13.93 | 13.88 | 4.63 | 4.80 |

Without the wiring capacitors the drawn core gives -16.6, -19.8 and -12.6 dB, so most of the change at tt and ss_cold comes from the wiring. The supply currents differ at ss_cold and ff_hot because the kit scales its corner threshold shift with 7/w, which is 4 um for a drawn finger and 512 um for the schematic's one instance with nf = 128.

## Merged fingers

Magic extracts every finger as its own device. tools/merge_fingers.py writes each group of parallel fingers as one instance with the finger's w, m and mult equal to the count, and the junction areas and perimeters of one finger, and keeps every capacitor. The two netlists gave the same figures to every printed digit at all three corners, and one core bench at tt took about 0.5 s of ngspice CPU with the merged netlist against 1.1 s with Magic's 216 transistors.
