# Block benches on the sequencer's current phases

Three block benches drive the core with phase sources written by hand instead of the
gate-level sequencer, and they still had the track start and hold start of an older
sequencer. They now follow phases_at() in rtl/sequencer.sv half-clock by half-clock,
with 1 ns edges through 100 Ohm as before. The power-up wait and the start of the first
track, which mdac_settle and threshold_core share, are in benches/include/start_phases.sp,
and each bench adds its later edges with a source in series.

Each table was checked by sampling the bench's sources in the middle of every half-clock
(the sources alone in ngspice) against the outputs of rtl/sequencer.sv in Icarus, from
the wait to the end of the part of the conversion the bench holds.

## What differed

| Bench | Old phases | Now |
|---|---|---|
| mdac_settle | track started with a_in at half-clock 1 and b_res_s at 3, without set A's DAC charge, set A's Cs around the OTA or set B's return to the loop | the sequencer's track start (set A's DAC at 3 and 4, a_sum 5 to 16, a_res_s 6 to 17, b_sum open 6 to 17, b_ref 7 to 14, b_res_s from 7, a_ref from 20, a_in from 21) |
| threshold_core | wait of 60 half-clocks with the loop closed at -40 and set A's summing plates joining one half-clock after its Cs halves, the old track start, and in every cycle b_sum open at 90, a_sum and b_ref closed at 91 and a_res_s together with a_res_f at 90 | the sequencer's wait and track start, and in every cycle b_sum open at 88, a_sum and b_ref closed at 89, a_res_f at 90 and a_res_s at 92 |
| sampler | a_ref from half-clock 0 to 87, a_in from 1 to 88, a_ref low in the wait | a_ref from 0 to 3 and from 20 to 87, a_in from 21 to 88, a_ref in the wait as the sequencer drives it |

mdac_settle now ends at its last reading (half-clock 110 of the stretched amplify). The
ten half-clocks after it moved no reading and held edges of slot 3 that depend on the
slot 2 decision.

Some phases still differ, and the decks say why. threshold_core's cycles are the last
ten half-clocks of track and the hold slot, joined by one half-clock in which set A
leaves the output, with a short CMFB refresh in each hold slot. The sampler leaves out
a_ref's pulses in the even slots, which nearly doubled its run (table below).

cmfb_force holds the first state of the wait through its run and lets cm_init fall at
the end of the wait, where the sequencer keeps it high to half-clock 84 of the first
conversion. With cm_init held high through the run the bench gave 1.38 mV at the fast
speed and 0.75 mV at the slow one, against 5.87 mV and 3.55 mV as it stands (tt, a copy
of the tree with only that source changed, 17.5 s against 20.5 s for both speeds). The
early fall is kept, since it leaves the switched-capacitor loop alone at the
measurement, and only the deck's comment changed.

## Runs

All runs are `signoff sim signoff/sensorcyclicadc.toml BENCH --corner tt`, with the OTA,
the CMFB and the capacitor array extracted and the other blocks from the schematic. The
runs before the change were made on a copy of the tree at the previous commit. Each
moved figure moved by less than a tenth of its margin, so no other corner was run.

| Bench | Figure | Before | After |
|---|---|---|---|
| mdac_settle | settle_error_mv | 0.0002 | 0.0002 |
| mdac_settle | gain_static, gain_160ns | 1.9997, 1.9997 | 1.9997, 1.9997 |
| mdac_settle | held residue for 160 mV and 300 mV | 159.61 mV, 299.55 mV | 159.98 mV, 299.93 mV |
| threshold_core | threshold_hi_mv, threshold_lo_mv | 142.99, -140.41 | 142.97, -140.42 |
| threshold_core | threshold_error_mv | 9.59 | 9.58 |
| sampler | sfdr_db, sndr_db | 81.402, 81.303 | 81.344, 81.239 |
| sampler | oxide_margin_mv | 79.458 | 79.278 |

The held residues of mdac_settle moved closer to the input, to within 0.07 mV against
0.45 mV before. The cause was not looked into.

Run times are wall times on this machine, which other runs shared, so a pair only
compares when it ran side by side or back to back.

| Bench | Before | After | Notes |
|---|---|---|---|
| mdac_settle | 82.9 s | 73.0 s | the two run folders rerun back to back: 56.8 s before and 58.6 s after, 11592 and 11719 time points, 28593 and 29535 iterations (two inputs) |
| threshold_core | 223.8 s | 285.2 s | the two run folders rerun back to back: 238.5 s before and 210.7 s after, 34118 and 33657 time points |
| sampler | 107.5 s | 96.0 s | 197.0 s with a_ref's even-slot pulses, which gave 81.333 dB |

The slightly larger mdac_settle run comes from the track start, whose switches now move
the core between half-clocks 3 and 21. mdac_settle in signoff/mdac_caps.toml, with the
array alone extracted, gave 0.0004 mV at tt in 87.9 s after the change (no run before
it).

ron_sweep holds set A's residue switches closed with the summing plates on vrefn, a
state and not a sequence, and was left as it is. startup and the converter benches run
the sequencer's gates. The model bench's MDAC runs were brought in line afterwards
(doc/notes/model-phases-follow-sequencer.md).
