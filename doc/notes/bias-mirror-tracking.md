# Bias mirror tracking and the replica cascode

Found while designing lna_bias in scratch decks with the LNA as its load (not kept).

- Mirrors of a 1 um device into a wide one moved by about 15% over the corners, and an nf = 5 device did not equal five separate ones. Fix: the reference, the base, every DAC leg and both detector tails are copies of one 1 um by 2.5 um unit.
- With VCAS at 1.35 V the replica's cascode went into triode at ff, and M1 ran at 35.6 times the replica current instead of 32. Fix: VCAS of about 1.22 to 1.24 V from a diode with M2's finger width over a triode device, with a wide top device.
- Plain pfet_01v8 is too weak at ss_cold (|Vt| near 1 V) for cascoded PMOS legs in 1.62 V. Fix: the legs are NMOS units switched at their drains and summed into an lvt PMOS mirror, with an hvt header that cuts the lvt leakage in power-down.
- Some nfet_01v8 shapes (for example w = 6, nf = 3 at l = 0.15) stop ngspice with "u0 not positive" in the kit's binned models. Every shape in the block was run at the three corners.
- With the VCAS diode, MR2 still had its drain at VB, about 1 V under M2's, and the review of the signed-off IP measured I(M1)/I(MR1) at 35.2 at code 0 at ff_hot, with M1's current moving about 2.4% over the supply range at a fixed code. MR2's drain now sits on the PMOS mirror's cascode node, which follows VDD, and the mirror and the DAC sum are cascoded (doc/notes/supply-step.md). The rf bench prints the ratio at codes 0 and 31 at every corner.
