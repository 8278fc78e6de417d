# Code error in the conversion after an over-range input

A conversion at +0.65 V differential, beyond the 0.6 V full scale, read 1023, and
the next one at 0.25 LSB read 518 (+6 LSB). After -0.65 V the next read 506
(-6 LSB). A 0.95 full-scale sine converted within 1 LSB, so it was the overload
that was carried over, not a large step.

## Cause

The runs were made outside CI on a copy of the converter deck's run folder at tt
and 25 MHz (extracted OTA, CMFB and array, reltol=1e-4, step bound 1 ns), with the
input stepped at the conversion boundaries through 0.25 LSB, +0.65 V, 0.25 LSB,
0.25 LSB, -0.65 V, 0.25 LSB and 0.25 LSB. The codes were 512, 1023, 518, 512, 0, 506
and 512.

Set B closes the OTA through track. It enters track with the charge it sampled in
slot 9, so the output difference in track is the residue of slot 9. After an
over-range input that residue has doubled past the rails, and the outputs sat at
1.148 V difference through the whole track, with the summing nodes 42 mV apart
(sump 0.290 V, sumn 0.332 V at half-clock 88). After an in-range conversion the
output difference in track was 0.164 V and both summing nodes sat at 0.297 V. At
the hold set A joins summing nodes that still hold that difference on their own
capacitance, and the held residue at the end of slot 1 was 7.3 mV instead of
0.3 mV. After -0.65 V it was -6.7 mV, with the summing nodes 43 mV apart the other
way.

The other suspects were ruled out in the same runs. Set A's summing plates sat on
vrefn (0.300 V) through track in both cases. The CMFB's control node differed by
0.6 mV and the output common mode by 8 mV at the end of track, which moves no code.

## Fix

Track now begins by setting set B's charge, as the power-up wait does. Set A's Cs
halves take the d = 0 DAC charge at half-clocks 3 and 4 and close the OTA at 7,
after set B has left the summing node at 6. Set B's summing plates sit on vrefn from
7 to 14 with its Cs halves on the output, set A leaves at 17 and set B closes the
loop again at 18. Set A tracks the input from half-clock 21, and track rises at 22
instead of 2.

The same sequence with the mended sequencer read 512, 1023, 512, 512, 0, 512 and
512. After +0.65 V the outputs held by set A's Cs were 0.142 V apart (the summing
nodes' own charge from the railed track), set B sampled that, and the summing
nodes were equal at 0.303 V by half-clock 40. The held residue at the end of
slot 1 was 0.3 mV after the over-range input as after the in-range one.

A longer sequence (+0.65 V, 0.25 LSB, -0.65 V, 0.25 LSB, then 300.25 LSB with rst_n
low for two clocks from slot 5 and three more conversions) read 1023, 512, 0, 512,
812, 812 and 812 at tt, at ss_cold and at ff_hot, all with the mended sequencer and
the same solver settings. After set A's Cs had closed the OTA, the outputs were
0.063 V apart at ss_cold and 0.229 V at ff_hot after +0.65 V, both well inside the
range of the track loop.
