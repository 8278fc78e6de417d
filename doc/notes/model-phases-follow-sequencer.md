# Model bench MDAC runs on the sequencer's phases

The MDAC runs of the model bench (mdac_fast and mdac_slow, from the Schedule in
model/extract.py) drove the core with the track of an older sequencer. Set A tracked the
input from half-clock 1 of the track and b_res_s closed at 3, set A's Cs never took the
d = 0 charge, set B never sampled the output that set A's Cs hold, and the power-up wait
was a copy of its own. Through the whole track the output held set B's last residue. The
runs now follow phases_at() in rtl/sequencer.sv edge by edge, with 1 ns edges through
100 Ohm as before.

## What differed

| Part | Old schedule | Now |
|---|---|---|
| power-up wait and first track to half-clock 21 | own table in model/extract.py, no strobe_even at half-clock 0 | benches/include/start_phases.sp, continued in series by the schedule, strobe_even at half-clock 0 |
| later tracks | 10 half-clocks: a_in 1 to 9, b_res_s from 3, b_sum and a_ref through | 17 half-clocks with the sequencer's edges in its order (table in doc/model_parameters.md) |
| slot 3 (set A amplifies) | cm_p1 high | cm_p1 low, cm_p2 high from s = 1, as in the sequencer |
| points | a, b, c, high, c2, low, c3, zero | a, b, c, high, low, zero |

The sources were checked by sampling them in ngspice (the sources alone) in the middle of
every half-clock and comparing with a Python copy of phases_at(), from the wait to the end
of the last point at both speeds. The 392 samples a run agree except three that are
expected. One is the supply ramp at half-clock -64. The other two are strobe_even at
half-clock 0 of the tracks after set A's amplify, where the sequencer would still be ending
the strobe of slot 10, which these runs do not hold.

A short track holds each step for one half-clock where the sequencer holds it longer, set B
samples for 4 half-clocks instead of 8 and set A tracks the input for 3 instead of 68. The
sequencer's order alone put the bench over its time. With eight points and 17-half-clock
tracks the MDAC runs took 18571 and 23320 time points at tt against 15119 and 18674 before,
and the corner took 376 s against 300 s in the extract step.

With the sequencer's track, the copies of point c hold the same V0 whatever residue was on
the output before, so c2 and c3 were dropped:

| Run | c after +0.5 V residue, minus after -0.5 V | Old schedule |
|---|---|---|
| tt, fast | 0.6 uV | 172.5 uV |
| tt, slow | 0.8 uV | 168.4 uV |
| ff_hot, fast | 1.0 uV | 272.0 uV |
| ff_hot, slow | 3.2 uV | 578.2 uV |

Dropping them (the same runs with and without c2 and c3) moved the hold gain by at most
6e-6 (ff_hot, slow) and the residue of point low, which now follows point high, by at most
7.5 uV.

## Runs

Every run is `signoff sim signoff/sensorcyclicadc.toml model --corner CORNER` with the OTA,
the CMFB and the capacitor array extracted and the other blocks from the schematic. The
runs before were made on a clone of the main branch at the commit before this change. The
figures are the model's, and the parameters are from transistor runs on the extracted core.

| Figure | tt before | tt after | ff_hot before | ff_hot after | Limit |
|---|---|---|---|---|---|
| model.sndr_fast_db | 56.87 | 56.87 | 55.72 | 55.72 | at least 50, stretch 56 |
| model.sndr_slow_db | 56.91 | 56.92 | 55.74 | 55.71 | at least 50, stretch 56 |
| model.dnl_lsb | 0.260 | 0.260 | 0.276 | 0.276 | stretch at most 0.8 |
| model.gain_agreement_pct | 0.0225 | 0.0239 | 0.0353 | 0.0191 | at most 0.1 |
| inl_lsb | 0.255 | 0.237 | 0.280 | 0.298 | |

The stretch rows of the SNDR at ff_hot were missed before and after. The slow one moved
0.03 dB further from 56 dB.

| Parameter | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| gain_a_fast | 1.999408 | 1.999329 | 1.999278 | 1.999310 |
| gain_b_fast | 1.999366 | 1.999930 | 1.999158 | 1.999952 |
| gain_a_slow | 1.999702 | 1.999785 | 1.999213 | 1.999287 |
| gain_b_slow | 1.999609 | 2.000193 | 1.998916 | 1.999783 |
| hold_gain_fast | 0.99965 | 0.999658 | 0.9995182 | 0.9995656 |
| hold_gain_slow | 0.9997106 | 0.9997203 | 0.9993183 | 0.9994705 |
| settle_fast | -6.791e-07 | -6.848e-07 | 6.483e-07 | 6.662e-07 |
| settle_slow | 5.042e-08 | 4.989e-08 | -1.163e-06 | -1.162e-06 |
| vref_v | 0.5995711 | 0.5995893 | 0.5995114 | 0.5995345 |
| swing_v0_high_fast | 0.5497897 | 0.5498265 | 0.5496977 | 0.549788 |
| swing_v1_high_fast | 0.4997212 | 0.4998565 | 0.4995654 | 0.4998413 |
| swing_v0_low_fast | -0.5498216 | -0.5497936 | -0.5497607 | -0.5497226 |
| swing_v1_low_fast | -0.4997929 | -0.4996621 | -0.4996602 | -0.4994744 |
| swing_v0_high_slow | 0.5498197 | 0.5498606 | 0.5494985 | 0.5497349 |
| swing_v1_high_slow | 0.4998573 | 0.499997 | 0.4991486 | 0.4997425 |
| swing_v0_low_slow | -0.549857 | -0.5498269 | -0.549735 | -0.5496659 |
| swing_v1_low_slow | -0.4999294 | -0.4998033 | -0.4996636 | -0.4993908 |

Every other parameter (capacitors, cp, OTA gains, offset, thresholds, noise, cubic and
quintic terms) comes from runs that did not change and read the same. Set B's gains moved
most, by 2.8e-4 to 4.3e-4 of themselves. Each is the slope between points a and b, and with
the old track point a followed the long first track and b followed set A's amplify, so
their held V0 came from different histories. At tt and the fast speed point a was held
420 uV low before and is 46 uV low now, while point b moved only from 156 to 110 uV low. The model's own gains did not
move, so gain_agreement_pct follows the transistors' gains.

| Run time | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| signoff sim, wall | 341 s | 306 s | 351 s | 308 s |
| extract step (run_times.txt total) | 300.3 s | 269.8 s | 296.9 s | 271.5 s |
| mdac_fast | 113.4 s | 101.9 s | 103.0 s | 109.6 s |
| mdac_slow | 129.3 s | 117.7 s | 139.6 s | 116.0 s |
| mdac_fast, mdac_slow time points | 15119, 18674 | 15195, 18243 | 15201, 18696 | 15315, 18244 |

The two corners of each pair ran side by side with other work on the machine, so the wall
times only compare roughly. The time points show the MDAC runs as long as before.

The short track was checked against whole tracks at every point, on a copy of the tree with
the track table set to the sequencer's half-clocks (tt). At 25 MHz it held every V0 within
3 uV of the short tracks, gave gain_a and gain_b within 2e-5 of themselves and the raw hold
slope within 3e-6, in 22587 time points. The slow run of that copy stopped at 29.5 us with "timestep too
small" on node vdd and was not repeated, so the short track at 3.125 MHz is checked only by
the history table above.
