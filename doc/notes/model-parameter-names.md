# Model parameters loaded onto one name

The first parameter loader of model/adc_model.sv matched each name with a `case`
on a string. Icarus 13 compiles that as a compare of zero-width vectors, so every
line of the file landed on the first branch (cs_ff), vvp printed "VVP ERROR:
%cmp/u operand width mismatch" for each line and still exited with status 0. The
model then ran on its ideal defaults with one absurd capacitor.

The loader now uses an if-else chain on `==`, counts every parameter it sets and
stops the run when one is missing. The model bench and the sequencer testbench's
runner also fail on any "VVP ERROR" line, since vvp's exit status does not show it.
