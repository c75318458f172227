# Hold settling with the tails on their own bias

When the detector tails moved to a gate bias of their own (doc/notes/detector-offset-spread.md, sixth attempt), cal still met hold_settling at the locked corners (0.77 mV at ss_cold), but missed it at the two crossings with res and cap high and the fast process: 1.16 mV hot and 1.10 mV cold, against 0.78 and 0.80 mV before (`signoff sim tools/crossings.toml cal --corner C --samples 0`, extracted bias block). In both runs the worst strobe is the second one, 90 ns after the first code step, and after the strobe the hold difference settles within 50 ns.

## Cause

We did not find the path by which the new bias raised the residual. Scratch runs of the cal deck at ff with res and cap high and hot, with the bias block on its schematic and the tail, bias and gate nodes saved, ruled out the obvious ones:

| Bias block | Hold residual (mV) |
|---|---|
| Tails on IREF (the old block) | 0.75 |
| Tails on VTAIL, 26 units of 2 x 5 um | 1.06 |
| The same with the old 1 x 2.5 um tail units | 1.05 |
| The same with 12 feed units, which gives the old tail current | 1.06 |
| The same with a PMOS on each DAC leg that takes its current when the leg is off | 1.05 |

The last variant cuts the kick on IREF at a code step from -7.8 to +0.8 mV and the one on VTAIL from -5.5 to +0.7 mV, and VTAIL is within 0.02 mV of its final value at the strobe in every run. The residual is therefore in the detectors' own settling to the amplitude step, not in their bias, and the old block's IREF kick had happened to offset part of it. The LNA's gate was 0.25 mV from its final value at the strobe, which accounts for about 0.4 mV of the hold difference.

## Fix

The gate feed resistors of both detector devices were halved (XRGA 2.82 um and XRGB 1.38 um wide), which gave 0.75 mV hot and 0.66 mV cold on the schematic bias. With the extracted bias that alone raised the hold ripple at ff_hot to 0.304 mV against 0.3 mV, so XCT, which holds TOP at RF, went from 3 to 6 pF, which gave 0.219 mV of ripple and a 0.87 mV residual hot. Halving only one resistor left 0.99 to 1.00 mV, and both at 0.7 of their value 0.97 mV.

After both changes the loop balances one code higher at ff with res and cap high (code 14 for 13 hot, 5 for 4 cold), and the gain at code 31 fast and hot at 1.62 V is 15.19 dB against 15.32 dB before and the 15 dB of its row. The halved resistors alone already moved the code in the scratch runs.

`make crossings` with the fix gave a residual of at most 0.87 mV (ff, res and cap high, hot) and 0.56 mV at ss_cold, and a ripple of at most 0.269 mV (ss, res and cap low, -40 C).

The dump PMOS devices were not kept, because they would need the DAC switches redrawn for no gain in the residual.
