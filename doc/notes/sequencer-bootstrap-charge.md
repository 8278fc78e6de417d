# Input held at 83% on the first conversion

The first transistor conversions came out with the hold residue at 0.78 to
0.83 of the input (-17 LSB at 128.25 LSB, +42 LSB at -250.75 LSB), while a
zero input was exact. The input bootstraps' gates sat near 1 V instead of
vin + VDD, so the input switches were barely on and the signal plates lagged
the input at the end of track.

The sequencer held a_in and b_res_s high through the power-up wait. A bootstrap
charges its capacitor only while its phase is low, so those two cells never
charged before the first conversion. Every bootstrap phase is now low during
reset and the wait, and the Icarus testbench fails if one is high under reset.

The mdac_settle bench, whose phases are PWL sources written after the sequencer,
had the same fault (a_in and b_res_s high through its wait) and held 0.86 of its
input at tt. Its phases now follow the mended sequencer.
