* ngspice cuts trtol to 1 in a deck with XSPICE bridges, which made the converter
* run 40 % longer. The standard 7 gave the same codes (doc/notes, the converter's
* solver settings).
set xtrtol=7
run
