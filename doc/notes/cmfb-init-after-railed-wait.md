# Common mode lost after the power-up wait under mismatch

In the fixed-seed mismatch runs of the converter (1.08 V, tt), sample 2 gave code
256 for -499.75 LSB and 767 for 499.25 LSB, 244 LSB off. During the power-up wait
set B holds the summing node on vrefn, so the OTA runs open loop and its offset
rails the outputs (outp near 0.09 V, outn near 0.65 V). The CMFB init ended with
the wait, and the switched-capacitor CMFB kept the common mode it found there,
0.37 V. The hold residue itself was right (-0.580 V for -0.586 V), but at that
common mode the comparators decided wrongly and the next residue clipped.

cm_init now stays high through the track phase of the first conversion after
reset (and after a speed change), and falls at half-clock 84, 80 ns before set A
samples the input. The differential output is back in range by then, and the
same sample gives code 8 (-4 LSB) with the common mode at 0.50 V in the hold.
The common mode still starts low in that first conversion because the
capacitive track loop keeps part of the railed differential output. A reset of
the output differential during the wait would need a switch the plan does not
have, so this is left as it is and the mismatch row is listed as a stretch
figure.
