* ngspice cuts trtol to 1 in a deck with XSPICE bridges, which made the converter
* run 40 % longer. The standard 7 gave the same codes. At reltol=1e-4 two runs in
* 25 stopped a few ns after a strobe edge, so the decks solve at 5e-5 (doc/notes,
* the converter's solver settings).
set xtrtol=7
option reltol=5e-5
run
