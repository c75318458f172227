# SAR reset values in d_cosim

The first SAR reset its MSB flop to 1, so that the first trial code 10000 is there when EN rises. In d_cosim the search then started from 00000 and never finished.

Cause: Verilator starts every flop at zero and sees no EN edge at time zero, so an asynchronous set is never applied at start-up.

Fix: every flop of rtl/kuro_sar.sv resets to zero and the code MSB is stored inverted. The port values in reset are still code 10000 with DET_EN following EN. The flops all map to the kit's reset flop, dfrtp.
