# Feedback factor lost to the input pair

With a 30 um / 0.5 um PMOS pair the OTA input capacitance was 115 fF per side, so the amplify feedback factor fell from 0.45 to about 0.38 and the loop gain and crossover fell with it. The pair is now 16 um / 0.3 um, which gives 43 fF per side and a feedback factor near 0.44. The shorter device costs little gain, because the output resistance of the first stage is set mostly by its cascodes.
