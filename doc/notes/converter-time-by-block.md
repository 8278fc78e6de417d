# Where a converter run spends its Newton iterations

A converter deck's time is Newton iterations times the cost of loading every device once
(about 90 % of it PSP evaluations), and the iterations crowd into the few ns after each
half-clock edge. To find which block's switching sets the steps there, we ran the
converter deck at tt with inputs = 2 (four conversions, KLU, the decks' own solver
settings) from a copy of a `signoff sim` run folder, once as it stands and once with each
group of phases held low at the core's inputs. A held group leaves its switches idle,
so the codes of those runs mean nothing, but the iteration count shows what that
group's edges cost. The runs were outside CI, one thread each.

| Run | Newton iterations | Against the full run |
|---|---|---|
| full deck | 137 296 | |
| strobes held (no comparator decision) | 106 582 | -22 % |
| input and residue bootstraps held | 114 239 | -17 % |
| summing and bottom-plate switches held | 120 121 | -13 % |
| DAC switches held | 131 492 | -4 % |
| CMFB refresh held | 134 905 | -2 % |
| every phase held (clock and sequencer only) | 32 648 | -76 % |
| full deck, 40 fF in place of 4 fF on every phase driver output | 138 775 | +1 % |

The phase driver's outputs switch in 36 to 51 ps (10 to 90 %), and at the steps under
10 ps they are the nodes that bend most. Slowing them tenfold with a heavier load changed
nothing, so they are not what limits the step. The comparators' decisions are the
largest single cost: their latch nodes carry a few fC, and chgtol=3e-16 (the cure of the
converter stops) holds the truncation test to them. The bootstraps come next. Of the
accepted points in the converter_sequence deck at tt (59 203), 63 % lie 2 to 5 ns after
a half-clock edge, after the phase driver has switched, and half of the steps there are
shorter than 10 ps.

The clock and the sequencer alone cost a quarter of the iterations, about 21 points a
half-clock when nothing switches: the clock source's 1 ns edges and the flops' events
each restart the step from a small value.

A run with the extracted OTA's parallel fingers merged into one device each (88 to 22
MOS instances) took the same number of iterations and about 15 % less time. It is not
used yet, see the note on the common mode under mismatch.
