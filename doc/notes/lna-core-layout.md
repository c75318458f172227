# Layout of the LNA core

tools/draw_lna_core.py draws lna_core in 76.2 x 21.5 um (1641 um²), and `make layout` builds it with the merged netlist that the benches simulate. From left to right the cell holds M1, the fixed MIM of the interstage shunt, the trim bank and M2 inside one contacted p-tap ring on VSS:

- M1 is four rows of 32 fingers and M2 four rows of 22, all 4 um wide at L = 0.15 um on shared diffusion. A contacted poly bar runs above and below every row, so that each finger is fed from both ends, and the bars between rows are shared. The bars join a met1 gate spine on the left.
- Each device has a source spine on its left and a drain spine on its right, both 2.4 um of met2, met3 and met4.
- The fixed MIM sits 1.6 um from the M1 drain spine, with its top plate on D1. Its bottom plate is taken down to the ring on VSS.
- The three trim slices stand in a row beside it, each over its own switch (section Interstage trim bank).

| Port | Layer | Place |
|---|---|---|
| G | met1 | M1 gate spine |
| S | met4 | M1 source spine |
| D1 | met4 | strap from the M1 drain spine to the top plate of the fixed MIM |
| S2 | met4 | M2 source spine |
| D2 | met4 | M2 drain spine |
| VCAS | met1 | M2 gate spine |
| TRIM0, TRIM1, TRIM2 | met1 | gate bar of each trim switch |
| VSS | met1 | bottom side of the ring |

## Straps

SkyWater gives no electromigration rules, so we use the usual estimates for its aluminium, 0.65 mA/um on met1 and met2 and 1.5 mA/um on met3 and met4. At the highest code at ff_hot the drain current reaches about 7 mA, a quarter of it in each row. A row's source and drain straps are 1.3 um of met2, doubled with met3 over the part nearer the spine, where the current has gathered. A spine holds 8.8 mA from one end. The source and drain metal of each finger are only 0.26 um wide but carry no more than 0.11 mA.

## Wiring capacitance

In a first cut, every source and drain finger had met1 over its whole width, and Magic found 103 fF from D1 to S. We now put source metal over the upper half of a row and drain metal over the lower half, with both 0.6 um short of the gate bars, and let local interconnect carry the rest of each finger. That halved D1 to S and took 3 fF from D1 to G. With the first C_M of 14.4 um Magic found 213 fF in all, with D1 to S 52 fF, D2 to S2 37 fF, D1 to VSS 24 fF and D1 to G 15 fF; with the 7 um C_M of the interstage retune it finds 199 fF, which the later changes outside the cell leave as it is. With the trim bank it finds 254 fF, of which D1 to VSS grew from 10 to 31 fF (the top-plate bridge over the bank) and the switch nodes carry about 29 fF, half of it to D1. The Miller capacitance D1 to G moves the input match most.

## Input match with the drawn core

The core bench (`signoff sim signoff/kuro_core.toml core --corner C`, with `--schematic` for the schematic column; code 16, lna_pass and the inductors from their schematics, the gate resistance estimates and the wire loads between the blocks in both), run on the checkout that added the gate resistance and R_C of 7.5 squares:

| Corner | S11 schematic (dB) | S11 drawn (dB) | Gain schematic (dB) | Gain drawn (dB) | Supply schematic (mA) | Supply drawn (mA) |
|---|---|---|---|---|---|---|
| tt | -13.2 | -13.8 | 16.11 | 15.56 | 2.823 | 2.823 |
| ss_cold | -14.5 | -14.1 | 16.39 | 15.79 | 2.648 | 2.648 |
| ff_hot | -11.4 | -12.2 | 15.43 | 15.00 | 3.054 | 3.054 |

The drawn core loses 0.4 to 0.6 dB of gain to its wiring, which the DAC reach allows for (doc/notes/dac-range.md). The supply currents agree since the schematic gives M1 and M2 as 4 um fingers with m, as drawn (doc/notes/merged-legs-and-finger-width.md).

## Merged fingers

Magic extracts every finger as its own device. tools/merge_fingers.py writes each group of parallel fingers as one instance with the finger's w, m and mult equal to the count, and the junction areas and perimeters of one finger, and keeps every capacitor. Where an element's model and nets match exactly one instance of the schematic (nets compared without case, because netgen writes inner nets such as sw0 in lower case), it takes that instance's name, and a MOSFET also the schematic's drain, so the interstage benches can alter C_M and the slices on the drawn core too, and the model bench finds M2 as D2 VCAS S2 VSS. Magic's finger order had turned M2 (S2 first) once the bank was drawn, which the model bench refused. The two netlists gave the same figures to every printed digit at all three corners, and one core bench at tt took about 0.5 s of ngspice CPU with the merged netlist against 1.1 s with Magic's 216 transistors.

## Interstage trim bank

The shunt arm at D1 is a fixed MIM plus a binary bank of three MIM slices. Slice k runs from D1 to its switch node SWk, and an nfet_01v8 (L = 0.15 um) switches that node to VSS when TRIMk is high. The radio holds TRIM static, and TRIM = 100 is the nominal. Every size is in one table near the top of tools/draw_lna_core.py, and spice/lna_core.spice carries the same values (a test holds the two together). doc/notes/interstage-trim.md gives how the sizes were chosen.

Each slice's effective step is its on value less its off value. With the switch off, the MIM sits in series with the switch's drain junction and gate overlap, and that series value counts in the fixed part. Each switch keeps Q = 1/(w R_on C) well over 20 at 2.44 GHz with 1.62 V on its gate. Its drains sit between source fingers, and drain metal stays on the upper part of the row, to keep the off capacitance low.

`signoff sim tools/records.toml trim_bank --corner C --samples 0` (benches/trim_bank.py, about 1 s) runs each slice with its kit devices at the schematic's sizes. R_on is 1/gds from the operating point, Q uses the MIM alone, and Q (ac) is Im(Y)/Re(Y) of the whole slice, which also counts the MIM's own resistance and the switch's capacitances. Figures from commit 7356375's sizes:

| Slice | MIM (um) | Switch | Corner | R_on (ohm) | On (fF) | Off (fF) | Step (fF) | Q | Q (ac) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2 x 4.03 | 4 x 2 um | tt | 90.8 | 18.0 | 4.1 | 13.8 | 40.0 | 33.7 |
| 0 | | | ss_cold | 79.8 | 21.4 | 4.5 | 16.8 | 38.2 | 31.5 |
| 1 | 3.72 x 4.55 | 8 x 2 um | tt | 45.4 | 36.3 | 8.3 | 28.0 | 39.5 | 33.3 |
| 1 | | | ss_cold | 39.9 | 42.3 | 9.1 | 33.3 | 38.6 | 31.8 |
| 2 | 7.16 x 4.85 | 16 x 2 um | tt | 22.7 | 73.0 | 16.6 | 56.4 | 39.3 | 33.1 |
| 2 | | | ss_cold | 20.0 | 84.0 | 18.1 | 65.9 | 38.9 | 32.0 |

R_on is lower at ss_cold than at tt (mobility at -40 C outweighs the threshold), and ff_hot gives the highest R_on (96.2 ohm for slice 0) but the smallest MIMs, so its Q (ac) is the highest (36.6 to 38.6). The off values move by up to 4% between decks that differ only in other circuits, although every switch node sits at 0 V, so the last digit of the off column is not firm.

The same bench drives D1 of the extracted lna_core at each code, with M1 at its operating point of code 01001 (gate and source held at AC ground, M2 off):

| TRIM | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| D1 at tt (fF) | 476 | 490 | 505 | 518 | 533 | 546 | 561 | 574 |
| D1 at ss_cold (fF) | 506 | 523 | 540 | 556 | 572 | 589 | 605 | 622 |
| D1 at ff_hot (fF) | 445 | 457 | 468 | 479 | 492 | 503 | 514 | 525 |

The LSB is 14.0 fF at tt (16.5 fF at ss_cold, 11.4 fF at ff_hot), and no step is more than 0.05 LSB off. The range is -10.6% and +7.8% of D1's capacitance around TRIM = 100 at tt. The fixed MIM is 5.7 x 5.7 um (about 69 fF).

### Layout

The slices stand in a row to the right of the fixed MIM, the largest first, 1.6 um apart (capm to the next bottom plate). Each switch is one row of 2 um fingers directly under its slice, with its sources running down into the ring's lower side, which is the switches' substrate tap 0.5 um from their diffusion. The drains meet on a met2 strap, and the slice's bottom plate (met3) reaches down over the switch to it. The gate bar above the row is the TRIMk port. A met4 bridge joins the slices' top plates to the fixed MIM's, so D1 reaches every slice without leaving met4. The first draw failed DRC on mcon outside li at the source fingers, met1 enclosure at the ends of the gate bars and met3 enclosure of via2 on the drain straps; the cut windows were pulled in. The switch row needs fingers of at least 2 um, because its source and drain metal share the finger's height, and a 1.54 um finger left no room for a source contact.

`make layout` and `signoff run signoff/kuro_core.toml` end SIGNOFF PASS (DRC, LVS, extraction, the core bench and the planted DAC fault). The cell is 66.9 x 21.5 um, and Magic finds 224 fF of wiring. tools/merge_fingers.py gives each switch as one instance (4, 8 and 16 fingers) and keeps every MIM and wiring capacitor, so build/merged/lna_core.spice, which every bench simulates, holds the bank. The core bench (code 16, TRIM = 100, L_B 7.0 nH, L_M 3.0 nH) gives S11 of -10.45 (tt), -9.81 (ss_cold) and -10.60 (ff_hot) dB against its -8 dB row.

### Model bench

benches/model.py reads the fixed MIM, the slices, the switches and the wiring on the switch nodes as one part from D1 to VSS, and its blocks deck probes that part with the bench's TRIM levels, so each slice enters as its MIM in series with the switch's on-resistance or off capacitance at the operating point.
