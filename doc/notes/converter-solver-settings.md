# Solver settings of the converter decks

The converter, converter_mux, converter_sequence, converter_sine and startup decks
share benches/include/converter_tran.sp and converter_run.sp: reltol=2e-4, chgtol=3e-16,
a step bound of 4 ns at the fast speed and 16 ns at the slow one, and trtol 7. The chgtol
setting is the cure of the stops at a comparator decision (doc/notes, the converter stops
at a latch flip); the records below it are the older settings. They used to run at reltol=1e-5 with a 0.25 ns bound, which was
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

## The stops that remained, and reltol=5e-5

With the sequencer as XSPICE gates, one signoff run of every converter bench at
every corner (25 runs at reltol=1e-4, trtol 7, 4 ns and 16 ns bounds, outside CI)
stopped twice with "timestep too small ... cause unrecorded": converter at tt,
inputs = 1, at 12.904 us, and converter_sequence at ff_hot at 9.344 us. Both stops
fall about 4 ns after the clock edge that raises the strobe at s = 10 (slot 7 of
the third conversion, and slot 9 of the second), while the comparators regenerate
and their outputs switch. That is a different place from the co-simulation stops,
and we have not found its cause. The same runs from copies of their run folders
finished both at reltol=5e-5 and at trtol 1, with the same codes:

| Run | Setting | Codes | Other figures | Time |
|---|---|---|---|---|
| converter, tt, inputs = 1 | reltol=1e-4, trtol 7 | stopped at 12.904 us | | |
| same | reltol=5e-5, trtol 7 | 13, 261, 383, 512 | common mode 3.091 mV, oxide margin 56.3 mV, 34 685 points | 248 s |
| same | reltol=1e-4, trtol 1 | 13, 261, 383, 512 | common mode 3.085 mV, oxide margin 54.2 mV, 45 097 points | 318 s |
| converter_sequence, ff_hot | reltol=1e-4, trtol 7 | stopped at 9.344 us | | |
| same | reltol=5e-5, trtol 7 | 1023, 512, 0, 512, 812, 812 | 46 521 points | 331 s |
| same | reltol=1e-4, trtol 1 | 1023, 512, 0, 512, 812, 812 | 59 899 points | 424 s |

The decks ran at reltol=5e-5 after this. That moved the stops rather than curing them:
the CI run of 6b0cba2 stopped two decks. The cause was a comparator latch flipping inside
one step, which the truncation test could not see under the default chgtol, and the decks
now run at reltol=2e-4 with chgtol=3e-16 (the note on the converter stops at a latch flip
has the step records).

## Records of the current setting

Copies of CI run folders of 6b0cba2, run outside CI on this machine with other runs beside
them, at reltol=2e-4, chgtol=3e-16 and trtol 7 against the tighter runs above or in the
latch note:

| Run | Setting | Codes | Other figures | Points | Time |
|---|---|---|---|---|---|
| converter, tt, inputs = 1 | reltol=5e-5, trtol 7 (above) | 13, 261, 383, 512 | common mode 3.091 mV, oxide margin 56.3 mV | 34 685 | 248 s |
| same | reltol=1e-4, trtol 3 | 13, 261, 383, 512 | common mode 3.087 mV, oxide margin 56.9 mV, power 123.776 to 125.236 uW | 35 795 | 336 s |
| same | now | 13, 261, 383, 512 | common mode 3.052 mV, oxide margin 54.4 mV, power 123.777 to 125.237 uW | 44 815 | 346 s |
| converter_sequence, ff_hot | reltol=5e-5, trtol 7 (CI of 6b0cba2) | 1023, 512, 0, 512, 812, 812 | | 46 521 | 330 s |
| same | reltol=1e-4, trtol 3 | the same | | 47 791 | 409 s |
| same | now | the same | | 58 533 | 442 s |
| converter_sine, tt | reltol=1e-4, trtol 1 | 919, 423, 37, 237, 777, 989, 612, 111, 105, 601, 987, 787 | worst 1.143 LSB | 115 878 | 918 s |
| same | reltol=1e-4, chgtol 1e-16 | the same | worst 1.143 LSB | 161 645 | 1250 s |
| same | now | the same | worst 1.143 LSB | 115 003 | 919 s |
| converter, ff_hot, inputs = 4, slow | now | 13, 1010 | power 47.221 and 47.271 uW | 32 487 | 227 s |

The times are wall times with up to eight runs on the machine, so they compare only within
a day's runs. The oxide margin moved by 2.5 mV, on a row held at 0 mV or more whose worst
figure is tens of mV. The converter_sequence and converter_sine decks at tt, which stopped in
that CI run, finished at the new setting with the codes of the tighter runs (the latch note).

## Looser settings tried for CI time

Before CI was fitted to a 2-core machine we ran the converter_sequence deck at tt once
more at each of five looser settings, from copies of one `signoff sim` run folder, saving
the comparators' latch, decide, set_b and reset_b nodes. Newton iterations are the cost
(one load of every device each), and they do not depend on the machine's load. Raising
itl4 from 10 to 40 changed nothing at all, so every rejected point is a truncation-test
rejection, not a Newton failure.

| Setting | Iterations | Points accepted, rejected | Largest latch step | Steps over 0.3 V | Codes |
|---|---|---|---|---|---|
| gear, reltol 2e-4, chgtol 3e-16 (now) | 224 732 | 59 204, 15 162 | 0.271 V | 0 | 1023 512 0 512 812 812 |
| the same, itl4 = 40 | 224 732 | 59 204, 15 162 | 0.271 V | 0 | the same |
| gear, reltol 2e-4, chgtol 1e-15 | 192 886 | 50 539, 11 738 | 0.400 V | 76 | the same |
| gear, reltol 5e-4, chgtol 3e-16 | 180 598 | 48 568, 10 672 | 0.380 V | 83 | the same |
| trap, reltol 2e-4, chgtol 3e-16 | 179 699 | 48 545, 10 203 | 0.384 V | 114 | the same |
| gear, reltol 1e-3, chgtol 3e-16 | 147 400 | 41 271, 7 525 | 0.570 V | 270 | the same |
| trap, reltol 5e-4, chgtol 3e-16 | 138 185 | 39 046, 6 757 | 0.760 V | 450 | the same |

The latch nodes carry 1 to 4 fC, above chgtol, so their tolerance is reltol times their
own charge and a looser reltol loosens them directly. Every setting that saves
iterations lets a latch node move more than 0.3 V in one step again, and the stops came
with 0.69 V. The decks keep their setting.

The matrix solver is the one lever that leaves the steps alone. The same deck with KLU in
place of Sparse, the two runs side by side on this machine, took 224 764 iterations
against 224 732, gave the same codes and the same largest latch step (0.271 V), and spent
17.2 s factoring and 4.9 s solving against 24.1 and 5.8 s, 452 s of analysis against 464.
The converter decks now run with KLU (benches/include/converter_tran.sp). A converter run
at tt with inputs = 2 gave the same codes (640, 762, 1010), power (124.02 to 125.05 uW),
common mode (4.6649 mV) and oxide margin (54.452 mV) with KLU as with Sparse. The
device evaluations take the other 89 % of the time.
