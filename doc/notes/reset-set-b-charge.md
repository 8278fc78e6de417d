# First code after a reset during a conversion

With rst_n low for two clocks from slot 5 of a conversion at 300.25 LSB, the first
code given with valid high after the reset was 767 (-45 LSB), the next 815
(+3 LSB). At power-up the same input read 811.

## Cause

The run was made outside CI on a copy of the converter deck's run folder at tt and
25 MHz (extracted OTA, CMFB and array, reltol=1e-4, step bound 1 ns), converting
300.25 LSB throughout, with rst_n low from clock 207 to 209. The codes were 811 at
power-up, then 767, 815 and 812.

Set B's Cs halves float through reset and the wait, since b_res_s and set B's DAC
switches are all open. At power-up they start with no charge. After a reset they
keep the charge of slot 5, where set B was sampling. When b_res_s closed at
half-clock 3 of the first conversion, that charge moved the outputs to 0.31 V
difference and pulled both summing nodes to 0.174 V, against 0.424 V after
power-up. Set A joined those summing nodes at the hold, so the held residue was
right (0.352 V) but the output common mode in slot 1 was 0.467 V instead of
0.593 V. The slot 1 decision came out 0 instead of +1, and the residue of slot 2
was 0.704 V, outside the range that the redundancy can correct. The conversion
after it started from the railed residue and read +3 LSB, as after an over-range
input.

## Fix

Every track phase now begins by letting set B sample outputs that set A's Cs hold
at vcm (see the over-range note), so set B's Cs halves and Cf have the same charge
whatever came before. The macro thus starts from the power-up state after any
reset, and valid keeps its timing.

The same run with the mended sequencer read 812 at power-up and 812, 812 and 812
after the reset. The summing nodes in the first track after the reset were at
0.300 V, as in the one after power-up.

Two more resets were run the same way with the mended sequencer, one at half-clock 13
of a conversion, while set A's Cs close the OTA at the start of track, and one in
slot 10. The first codes after them were 640 for 128.25 LSB and 261 for -250.75 LSB,
both exact, and the code after that was 1010 for 499.25 LSB (-1 LSB, the converter's
gain error at tt).
