# First clock pulse in d_cosim

The cal bench raises EN 1 ns before CLK falls, so that the short first pulse of the gated clock can reach the first synchroniser flop and give the earliest first strobe, the worst case for VCAS (row vcas_wake). With the SAR in d_cosim, the first strobe came 0.45 us after EN at tt and ff_hot and 0.35 us at ss_cold. `make cal-gates`, the same bench with the synthesised SAR as kit cells, put the first strobe at 0.35 us at tt and DONE at 1.25 us, one clock earlier than d_cosim.

## Cause

The kit's dfrtp flop takes the first pulse of the and2_1 gate, and the d_cosim SAR does not at tt. A scratch cal run at tt with the clock 1 ns later, so that the first pulse is about 2 ns wide, still gave the first strobe at 0.45 us in d_cosim, so a narrow pulse alone does not explain it. The order in which d_cosim sees EN's release and the clock edge was not examined further.

## Fix

None in the bench: the locked rows keep the d_cosim SAR, which is the faster transient. The earliest strobe at tt is covered by the cal-gates record instead (doc/recorded_runs.md): code 10, 14.04 dB, and VCAS within 0.0095% of its settled value at the first strobe, 0.35 us after EN, against the row's 1%.
