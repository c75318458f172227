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

The shunt arm at D1 is a fixed MIM plus a binary bank of three MIM slices. Slice k runs from D1 to its switch node SWk, and an nfet_01v8 (L = 0.15 um) switches that node to VSS when TRIMk is high. The radio holds TRIM static, and TRIM = 100 is the nominal. Every size is in one table near the top of tools/draw_lna_core.py, and spice/lna_core.spice carries the same values (a test holds the two together), so that the interstage study can move the target by editing the table and the schematic alone.

For this first cut the shunt target is about 0.9 pF at TRIM = 100, of which the M1 drain and wiring are taken as 0.19 pF, and the bank spans about 24% of that total. The fixed MIM is 15 x 17 um. The shunt arm alone (fixed MIM, slices, switches and the wiring on the switch nodes) measures 0.701 pF with a Q of 117 at TRIM = 100 at tt, from the model bench's probe of the extracted part.

Each slice's effective step is its on value less its off value. With the switch off, the MIM sits in series with the switch's drain junction and gate overlap, and that series value counts in the fixed part. Each switch is wide enough that Q = 1/(w R_on C) stays over 20 at 2.44 GHz with 1.62 V on its gate. Its drains sit between source fingers, and drain metal stays on the upper part of the row, to keep the off capacitance low.

`signoff sim tools/records.toml trim_bank --corner tt,ss_cold --samples 0` (benches/trim_bank.py, about 1 s) runs each slice with its kit devices at the schematic's sizes. R_on is 1/gds from the operating point, Q uses the MIM alone, and Q (ac) is Im(Y)/Re(Y) of the whole slice, which also counts the MIM's own resistance and the switch's capacitances:

| Slice | MIM (um) | Switch | Corner | R_on (ohm) | MIM (fF) | On (fF) | Off (fF) | Step (fF) | Q | Q (ac) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 2 x 8.41 | 4 x 3 um | tt | 59.7 | 36.8 | 36.7 | 6.6 | 30.1 | 29.7 | 25.1 |
| 0 | | | ss_cold | 52.1 | 43.3 | 43.2 | 7.2 | 36.0 | 28.9 | 23.9 |
| 1 | 3.72 x 9.44 | 8 x 3 um | tt | 29.9 | 74.2 | 74.1 | 13.7 | 60.3 | 29.4 | 24.9 |
| 1 | | | ss_cold | 26.0 | 85.6 | 85.4 | 14.4 | 71.1 | 29.3 | 24.2 |
| 2 | 7.16 x 10.05 | 16 x 3 um | tt | 14.9 | 149.1 | 148.8 | 27.5 | 121.3 | 29.3 | 24.7 |
| 2 | | | ss_cold | 13.0 | 170.0 | 169.6 | 28.7 | 140.9 | 29.5 | 24.3 |

R_on is lower at ss_cold than at tt (mobility at -40 C outweighs the threshold), so tt is the worst corner for Q with the gate at 1.62 V. The off values move by up to 4% between decks that differ only in other circuits (6.6 or 6.9 fF for slice 0), although every switch node sits at 0 V, so the last digit of the off column is not firm.

The same bench drives D1 of the extracted lna_core at each code, with M1 at its operating point of code 01001 (gate and source held at AC ground, M2 off):

| TRIM | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| D1 at tt (fF) | 968 | 999 | 1031 | 1061 | 1092 | 1123 | 1154 | 1184 |
| D1 at ss_cold (fF) | 1056 | 1092 | 1129 | 1164 | 1198 | 1235 | 1270 | 1306 |

The LSB is 30.9 fF at tt (35.8 fF at ss_cold, where the MIMs are high), and no step is more than 0.05 LSB off. Three binary bits put the nominal four LSB above TRIM = 000 and three below 111, so the range is -123 and +93 fF (-13.7% and +10.3% of 0.9 pF) around TRIM = 100. With the gate held, D1 measures 1.09 pF at TRIM = 100, not 0.9 pF: M1's drain, its Cgd and the D1 wiring give 0.39 pF in this measurement, against the 0.19 pF taken for the target.

### Layout

The slices stand in a row to the right of the fixed MIM, the largest first, 1.6 um apart (capm to the next bottom plate). Each switch is one row of 3 um fingers directly under its slice, with its sources running down into the ring's lower side, which is the switches' substrate tap 0.5 um from their diffusion. The drains meet on a met2 strap, and the slice's bottom plate (met3) reaches down over the switch to it. The gate bar above the row is the TRIMk port. A met4 bridge joins the slices' top plates to the fixed MIM's, so D1 reaches every slice without leaving met4. The first draw failed DRC on mcon outside li at the source fingers, met1 enclosure at the ends of the gate bars and met3 enclosure of via2 on the drain straps; the cut windows were pulled in.

`make layout` and `signoff run signoff/kuro_core.toml` on this checkout end SIGNOFF PASS (DRC, LVS, extraction, the core bench and the planted DAC fault). tools/merge_fingers.py gives each switch as one instance (4, 8 and 16 fingers) and keeps every MIM and wiring capacitor, so build/merged/lna_core.spice, which every bench simulates, holds the bank. The core bench at code 16 and TRIM = 100:

| Corner | S11 (dB) | Gain (dB) | Supply (mA) |
|---|---|---|---|
| tt | -20.8 | 14.93 | 2.940 |
| ss_cold | -19.5 | 15.51 | 2.874 |
| ff_hot | -18.2 | 14.07 | 3.027 |

Against the 0.1 pF C_M (-13.8 dB and 15.56 dB at tt), the larger shunt arm improves the input match and costs 0.6 dB of gain at the same current.

### Interstage bench

benches/interstage.sp now takes the slices out with the fixed MIM for its run without the match. With L_M still 1.7 nH, the 0.9 pF target misses both interstage rows at tt (`signoff sim signoff/kuro.toml interstage --corner tt --samples 0`, code 01001, TRIM set in copies of the deck):

| TRIM | Gain with / without (dB) | NF with / without (dB) | Gain added (dB) | NF added (dB) |
|---|---|---|---|---|
| 000 | 13.09 / 12.97 | 3.11 / 2.84 | 0.12 | 0.27 |
| 100 | 12.79 / 12.97 | 3.20 / 2.84 | -0.18 | 0.36 |
| 111 | 12.55 / 12.97 | 3.27 / 2.84 | -0.42 | 0.43 |

The rows need at least 0.5 dB and at most 0 dB. The 0.1 pF C_M gave 0.91 and -0.02 dB. With 1.7 nH the section resonates near 3.7 GHz with about 1.1 pF at D1, so the added capacitance only loads D1, and every step of TRIM up costs gain and NF. A copy with L_M at 3.9 nH, which would resonate near 2.44 GHz, did no better (0.21, -0.29 and -0.68 dB of gain at TRIM 000, 100 and 111). The shunt target and L_M come from the interstage study, and the table is the one place to change. Only tt was run for the interstage rows, and neither the other corners nor the cal, rf, pd and iip3 benches were rerun with the bank.

### Model bench

benches/model.py reads the fixed MIM, the slices, the switches and the wiring on the switch nodes as one part from D1 to VSS, and its blocks deck probes that part with the bench's TRIM levels, so each slice enters as its MIM in series with the switch's on-resistance or off capacitance at the operating point. kuro/model.py needed no change, since its C_M is already a conductance and a capacitance. `signoff sim signoff/kuro.toml model --corner tt --samples 0` on this checkout gives a gain error of 0.0023 dB over the 32 codes, a calibrated code of 14 and the model's calibrated gain of 14.04 dB.

