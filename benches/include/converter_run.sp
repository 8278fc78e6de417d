* chgtol=3e-16 lets the truncation test see the comparators' latch and output nodes,
* whose whole swing is 1 to 4 fC and so lay under the default 10 fC. Without it a
* hold latch could flip inside one step, Newton's iterate ran off to NaN and the run
* stopped (doc/notes, the converter stops at a latch flip). reltol=2e-4 pays for part
* of the extra points. ngspice cuts trtol to 1 in a deck with XSPICE bridges, which
* made the converter run 40 % longer, so the standard 7 is set back.
set xtrtol=7
option reltol=2e-4 chgtol=3e-16
run
