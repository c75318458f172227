# EN edges in the logic bench

The logic bench fails a case where an output moves at a time that is neither a clock edge nor an EN edge. Skip mode moves the code and HALF as EN rises, so the bench's process that noted the time of EN falling was widened to both edges (`always @(en)`). Verilator then failed every EN fall after a search, although the code went back to 10000 exactly as EN fell.

Cause: the process that notes the time and the output check wake in the same time step, and Verilator ran the check first. The earlier `@(negedge en)` process had the same race and passed only by the order that Verilator happened to choose.

Fix: the tasks that move EN note the time themselves just before the assignment, so the check no longer depends on the order of processes.
