# Hold latch loading the StrongARM outputs

With the NAND hold latch driven straight from latch_p and latch_n, the gate load on the two StrongARM outputs depends on the last decision. The NAND gate whose output is low has its input device conducting to ground and its pull-up about to turn on, so its input node carries more charge and a Miller kick while both outputs fall together. This favours the previous decision. In the comparator bench every test strobe follows an opposite decision, so both thresholds moved outward, by 4.7 mV with the final tail and by 10 mV with a fast tail (schematic, tt, no mismatch).

Two minimum inverters now sit between each StrongARM output and the hold latch. The load on latch_p and latch_n is the same in either state, and the NAND latch sees the buffered outputs (set_b, reset_b).
