# Shorter benches, and what they gave at the tighter setting

CI has to fit a 2-core machine, so the benches that spent minutes on idle time or
on repeated runs were cut. Each change below was run at one corner both ways,
outside CI, on this machine with other runs beside it (times are wall times of
those runs and only compare within a pair).

| Bench | Change | Corner | Before | After |
|---|---|---|---|---|
| mdac_settle | one run per input with the amplify stretched to 1 us, read at 160 ns and at 1 us, in place of a 160 ns and a 1 us run per input (no edge moves before 160 ns) | ss_hot | 0.034 mV, gain 1.999253 static and 1.999147 at 160 ns, 142 s | the same three figures, 62 s |
| comparator | 8 bisection steps over a 200 mV window (0.8 mV) in place of 10 over 300 mV (0.3 mV), and no decision-time run, which no row read | ss_cold, samples 1 and 2 | 23.291 and 9.814 mV, 57 and 62 s | 23.047 and 9.766 mV, 29 and 28 s |
| threshold_core | step bound 1 ns in place of 0.5 ns | ff_hot | 136.96 and -131.41 mV, 18.59 mV error, every decision the same, residues within 6 uV | the same |
| startup | the converter decks' solver settings (reltol=1e-4, trtol 7, then a 2 ns bound, now 4 ns) in place of reltol=1e-5, trtol 1 and a 0.25 ns bound, and the sequencer as XSPICE gates | ff_hot | OTA current 0.00022 %, common mode 1.789 mV, boost capacitor 0.00780 %, 214 s | 0.00083 %, 1.809 mV, 0.00780 %, 63 s |
| cmfb_force | step bound scaled with the phases at the slow speed (8 ns) | ss_cold, slow | 6.5765 mV, 131 s | 6.5719 mV, 27 s |

A comparator threshold outside the new window ends at its edge, 100 mV from its
target, so the row still fails it. The comparator bench keeps reltol=1e-5, which
its latch needs near a metastable decision (see the note on timestep failures near
a metastable decision).
