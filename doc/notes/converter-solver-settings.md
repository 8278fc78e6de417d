# Solver settings of the converter decks

The converter, converter_mux, converter_sequence, converter_sine and startup decks
share benches/include/converter_tran.sp and converter_run.sp: reltol=1e-4 (the
project's default), a step bound of 4 ns at the fast speed and 16 ns at the slow
one, and trtol 7. They used to run at reltol=1e-5 with a 0.25 ns bound, which was
chosen to make the co-simulation stops rarer (see the note on the converter
stops). With the sequencer as XSPICE gates that reason is gone, and the deck's
cost is what decides whether CI fits a 2-core machine.

ngspice lowers trtol to 1 in any deck with XSPICE devices ("Reducing trtol to 1
for xspice 'A' devices"). `set xtrtol=7` before `run` keeps the standard value.

## Records

Each pair is the same deck at one corner, at the tighter and the looser setting,
from copies of a signoff run folder, run outside CI on this machine while other
runs shared it (so times are only comparable within a pair). The sequencer ran in
d_cosim in all of these pairs; the note on the converter stops compares it with the
gate-level sequencer.

| Deck, corner | Setting | Codes (judged) | Other figures | Time |
|---|---|---|---|---|
| converter, tt, inputs = 4, fast | trtol 1, 1 ns | 13, 1010 | oxide margin 54.2 mV, output common mode 2.788 mV | 214 s |
| same | trtol 7, 1 ns | 13, 1010 | oxide margin 61.9 mV, output common mode 2.788 mV | 152 s |
| same | trtol 7, 2 ns | 13, 1010 | oxide margin 60.0 mV, output common mode 2.789 mV | 133 s |
| same | trtol 7, 4 ns | 13, 1010 | oxide margin 60.0 mV, output common mode 2.803 mV | 125 s |
| converter, tt, inputs = 4, slow | trtol 7, 2 ns | 13, 1010 | power 46.069 and 46.195 uW, common mode 4.736 mV | 315 s |
| same | trtol 7, 8 ns | 13, 1010 | power 46.067 and 46.201 uW, common mode 4.717 mV | about 210 s |
| same, another pair | trtol 7, 8 ns | 13, 1010 | power 46.067 and 46.201 uW, common mode 4.717 mV, 29 074 points | 181 s |
| same | trtol 7, 16 ns | 13, 1010 | power 46.068 and 46.200 uW, common mode 4.716 mV, 22 869 points | 160 s |

Codes, powers and the common mode are the same at every setting. The oxide margin
is the peak of a sub-ns edge, and it reads up to 7.7 mV higher with trtol 7 than
with trtol 1, because the looser truncation test takes fewer points on that edge.
The row holds it at 0 mV or more, and its worst figure so far was 35.5 mV (ss_cold,
the old settings), so that difference cannot change its verdict. It is still a
less exact figure, and a run at trtol 1 with a 0.25 ns bound is the one to trust
for the peak itself.
