# Merged legs and the width the kit sees

Two findings while cutting the CPU of the whole-circuit transient, both from the way the kit's nfet_01v8 scales with the instance width w.

- A leg of identical units written as one instance with nf equal to the count and the summed width keeps its mean current, but not its mismatch. The kit draws the threshold mismatch over sqrt(l w mult) and multiplies it by (0.035 x 7 / w + 0.965), which is 1.21 for a 1 um unit and 0.98 for w = 16. `make leg-mismatch` (tools/merged_leg_mismatch.py, 300 legs of 16 units of 1 x 2.5 um, tt, fixed seed; doc/recorded_runs.md, section Merged DAC legs) gave a current sigma of 0.693% for sixteen separate units, 0.676% for one instance with m = 16 and mult = 16, and 0.516% for one instance with nf = 16 and w = 16, each within about 0.03% of statistical error. Fix: a leg is one unit-width instance with m and mult equal to the count. m multiplies the current in ngspice and netgen, and mult scales the kit's mismatch draw to the whole leg.
- The same factor applies the corner shift of the threshold. In a scratch core bench of that time, M1 written as w = 512 with nf = 128 drew 4.12 mA at ss_cold in the core bench where the drawn core, 128 separate 4 um fingers, drew 3.93 mA, and 4.63 mA against 4.80 mA at ff_hot. Fix: every multi-finger device of lna_core and lna_bias is written as one finger with m and mult, which is what Magic extracts and tools/merge_fingers.py writes back. The replica in lna_bias is now built from the same 4 um fingers as M1 and M2, so it also tracks them over the corners.

When this was written the merged schematic of lna_bias had 36 instances in place of 99 units and fingers (43 instances on the checkout with the half-LSB leg drawn as two units and the detector tails on their own bias), and the extracted core goes through tools/merge_fingers.py the same way. LVS merges parallel devices before it compares, so the layout still draws every unit.
