# A cheaper model bench and mdac_settle

The model bench spends nearly all of its time in model/extract.py, and there in the two
MDAC transients and the comparator bisection. At tt (`signoff sim signoff/sensorcyclicadc.toml
model --corner tt`, extracted OTA, CMFB and array, the other blocks from the schematic) the
runs took, in wall seconds of run_times.txt:

| Run | Seconds | Time points |
|---|---|---|
| mdac_fast | 98.1 | 15 194 |
| mdac_slow | 111.7 | 18 242 |
| thresholds (ten transients) | 34.4 | 13 010 |
| caps, ac, dc, noise and rnoise runs together | 14.2 | |
| Icarus (both ramps, 18 s each, sines and residues) | 38 | |

The MDAC runs were bounded at 1 ns (fast) and 4 ns (slow), and at 1 ns a fast run of
8.84 us cannot take fewer than 8840 points. They now take the converter decks' bounds of
4 ns and 16 ns at the project's reltol=1e-4. The converter decks' reltol=2e-4 with
chgtol=3e-16 was tried on mdac_fast as well and took 15 284 points, more than before, because
chgtol makes the truncation test follow the comparator latches. It was not taken. The
thresholds deck keeps reltol=1e-5 and gets a 4 ns bound, which only acts between the strobes.
mdac_settle (`.tran 1n` over 4.32 us, so a 1 ns bound) gets the 4 ns bound too.

The model's conversion worked out the static gains of a set again for every residue. It now
works them out once a conversion, with the same arithmetic in the same order, so the codes of
every sine, ramp and residue record are bit for bit those of the old model (compared at tt).
A ramp takes 9 s instead of 15 s.

## Convergence records

Copies of the tt run folder, rerun outside signoff, each MDAC run at the old, the new and a tighter
setting. Figures are from the transistors, not the model. The tighter runs disagree with the
old setting by up to 6.5e-5 of set A's gain, so that gain was never known better than that, and
the new setting lies within the spread of the tighter runs.

| Run, setting | Points | gain_a | gain_b | hold_gain | V1 of high / low (V) |
|---|---|---|---|---|---|
| mdac_fast, 1 ns (old) | 15 194 | 1.999329 | 1.999930 | 0.9996580 | 0.4998565 / -0.4996621 |
| mdac_fast, 4 ns (new) | 9 196 | 1.999463 | 1.999940 | 0.9996565 | 0.4998559 / -0.4996644 |
| mdac_fast, 1 ns, reltol=3e-5 | 18 625 | 1.999459 | 1.999927 | 0.9996576 | 0.4998519 / -0.4996564 |
| mdac_fast, 0.5 ns | 23 481 | 1.999342 | 1.999915 | 0.9996566 | 0.4998515 / -0.4996543 |
| mdac_fast, 4 ns, reltol=2e-4, chgtol=3e-16 | 15 284 | 1.999455 | 1.999930 | 0.9996553 | 0.4998541 / -0.4996574 |
| mdac_slow, 4 ns (old) | 18 242 | 1.999785 | 2.000193 | 0.9997203 | 0.4999970 / -0.4998033 |
| mdac_slow, 16 ns (new) | 10 315 | 1.999730 | 2.000201 | 0.9997235 | 0.5000001 / -0.4998063 |
| mdac_slow, 4 ns, reltol=3e-5 | 21 655 | 1.999739 | 2.000191 | 0.9997197 | 0.4999940 / -0.4997981 |

The thresholds run at the 4 ns bound gave the same brackets at tt (153.662 to 153.808 mV and
-153.808 to -153.662 mV) in 9483 points against 13 010.

mdac_settle at ff_hot, figures from the meas values of the log (seven digits):

| Setting | Points (two inputs) | settle_error_mv | gain_static | gain_160ns | CPU |
|---|---|---|---|---|---|
| 1 ns (old) | 5446, 5442 | 0.0021 | 1.999574 | 1.999594 | 60.7 s |
| 4 ns (new) | 2315, 2309 | 0.0028 | 1.999602 | 1.999627 | 38.8 s |

A run at reltol=3e-5 and 1 ns held input a's V0 at 0.1599816 V, against 0.1599790 V (old) and
0.1599809 V (new). Its `option` line did not outlast the `reset` before input b, so input b
ran at the old setting and that run gives no gain.

## The bench before and after

`signoff sim` runs of the whole bench, each on a machine that other runs shared (the after
runs with more load, so their CPU seconds per point were about a third higher). CPU is user
plus system time of the whole command.

| Figure | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| model.sndr_fast_db | 56.87 | 56.87 | 55.72 | 55.73 |
| model.sndr_slow_db | 56.92 | 56.91 | 55.71 | 55.71 |
| model.dnl_lsb | 0.260 | 0.260 | 0.276 | 0.276 |
| model.gain_agreement_pct | 0.0239 | 0.0172 | 0.0191 | 0.0169 |
| CPU seconds | 297 | 235 | 298 | 229 |
| MDAC and thresholds points | 15 194, 18 242, 13 010 | 9195, 10 314, 9483 | 15 314, 18 243, 13 022 | 9236, 10 236, 9537 |

gain_agreement_pct at tt is set by set A's fast gain, and it moved with the transistors' gain
by the amount that the tighter runs above show as its uncertainty. The reltol=3e-5 run's gain
would give 0.0174. ss_cold and ss_hot were not run. At the after runs' load a corner costs
about 230 CPU seconds, and at the before runs' load about 180 (scaled by points), so the aim of
180 for a corner is only just reached, and the thresholds run (about 25 s) and the two ramps
(9 s each) are what is left beside the MDAC runs.

| mdac_settle | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| settle_error_mv (as printed) | 0.0002 | 0.001 | 0.002 | 0.003 |
| gain_static | 1.999695 | 1.999688 | 1.999566 | 1.999601 |
| gain_160ns | 1.999696 | 1.999696 | 1.999586 | 1.999628 |
| CPU seconds | 58.1 | 37.2 | 61.2 | 39.4 |

The printed residues of mdac_settle carry three to five digits, so its settle_error_mv moves
in steps of 0.0001 mV or more. The mdac_caps configuration runs the same deck and was not run
here.
