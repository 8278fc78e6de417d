# Cheaper comparator, threshold_core and startup benches

All three benches spend their time at edges. A strobe or phase edge costs tens to a few
hundred time points while the phase driver, the switches and the latches move, and the
stretches between edges cost only what the step bound asks for. Every iteration costs about
the same, since ngspice evaluates every PSP instance at every iteration, idle or not. In the
comparator bench about two thirds of the MOS instances are in the phase driver's inverters,
of which only the strobe channel ever switches. So a bench gets cheaper through fewer edges,
fewer points at each edge (the solver's tolerances) or fewer points between them (the step
bound).

Every run below was made on this machine while other runs shared it, so CPU seconds (user
plus system) compare only roughly, and points and Newton iterations are the better measure.
The runs marked signoff sim are whole runs of the bench, the others are hand copies of their
run folders with the settings changed as given. "Before" is the decks of 0d4ecec. The comparators,
ladder and phase driver are simulated from the schematic in every run, and in
threshold_core and startup the OTA, CMFB and capacitor array come from their extracted
layouts.

## comparator

The bench ran eight bisection transients of 520 ns at reltol=1e-5, each with three strobes
(a zero residue, comp_hi's test, comp_lo's test). In one transient (sample 26, ss_cold, first
bisection step) 470 of the 1261 points came from the 1 ns bound between strobes, and the
rest lay around the six strobe edges, about 130 points each.

The deck now runs at reltol=2e-4 with chgtol=3e-16, the converter decks' setting, bounds
the step at 20 ns and runs the bisection in one transient. chgtol brings the latch nodes into
the truncation test, which is what the old reltol=1e-5 was standing in for. The table gives
the first transient of the old deck at each setting tried. The latch columns are over
latch_p, latch_n, set_b and reset_b of both comparators.

| Setting | Points | Iterations | Largest latch step | Steps over 0.3 V |
|---|---|---|---|---|
| reltol 1e-5, 1 ns bound (before) | 1261 | 5030 | 0.320 V | 1 |
| reltol 1e-5, 20 ns | 826 | 4043 | 0.326 V | 1 |
| reltol 1e-4, 20 ns | 410 | 2201 | 0.708 V | 11 |
| reltol 2e-4, chgtol 3e-16, 20 ns (now) | 795 | 3633 | 0.277 V | 0 |
| reltol 5e-4, chgtol 3e-16, 20 ns | 598 | 2837 | 0.328 V | 3 |
| reltol 1e-3, chgtol 3e-16, 20 ns | 453 | 2239 | 0.461 V | 5 |
| reltol 5e-4, chgtol 3e-16, trap, 20 ns | 396 | 1938 | 0.697 V | 12 |

Only the chosen setting keeps every latch step under 0.3 V. A 0.3 ns strobe edge in place of
1 ns changed little (3572 iterations against 3633), and `alter` of the residue sources in
place of `alterparam` and `reset` saved under 1 s a sample.

The new setting alone cut the points by a third but the CPU time by only 16 %, because it
takes more iterations a point and rejects more steps. So the bisection now runs in one
transient of 17 strobes in place of eight transients of three, with one initial solution in
place of eight. The first strobe decides on a zero residue, and after it the strobes test
comp_hi and comp_lo in turn. comp_hi is tested after comp_lo's test near -150 mV, which left
it low, and comp_lo after comp_hi's test near +150 mV, which left it high, so every test
still follows the opposite decision. `stop` halts the run 110 ns after each strobe, late in
the reset phase, where q is read from the last point, and `alter` sets a DC residue source
for the next strobe. A level set that way steps at once, so it reaches the 2 kOhm through a
1 ns RC and a buffer, which gives it the edge of a settling residue and settles long before
the strobe. All 30 samples at ss_cold gave the same thresholds to the printed digit with
and without that RC (a `signoff sim` run of the bench against the comparator runs of the
2-core CI run of 3a62d5d). Each test is read
69 ns after its strobe falls, where the old deck read comp_hi after 169 ns and comp_lo after
24 ns.

The first version of the one-transient deck drove the strobes from pulse sources. Samples 17
and 30 then stopped with a timestep too small at 1.110 us, the rising edge of the sixth
strobe, with ngspice naming vrefp. Nothing was moving there (the latches were reset and that
strobe tested comp_hi about 20 mV from its threshold), so these were not metastable
decisions. The same run of sample 17 finished with the strobes written out as PWL sources, as
the old deck had them, and gave the figures of the old deck, so the deck now does that. We
did not look further into the cause.

The 30-sample runs at ss_cold came from `signoff sim`:

| Run | Points a sample | CPU seconds, 30 samples | Worst error |
|---|---|---|---|
| eight transients, reltol 1e-5, 1 ns (before) | 9876 to 10 355 | 852 | 47.265 mV (sample 26) |
| eight transients, reltol 2e-4, chgtol 3e-16, 20 ns | 6229 to 6681 | 716 | 47.265 mV (sample 26) |
| one transient, pulse strobes | | 485 | samples 17 and 30 stopped |
| one transient, PWL strobes (now) | 4608 to 4925 | 532 | 47.265 mV (sample 26) |

The first three ran one sample at a time and the last two at once. In the run of the deck
as it is now, 29 samples gave the same three figures as the old deck to the printed digit.
Sample 4 ended one bisection step higher on comp_hi (151.952 mV against 151.172 mV), which is
the 0.78 mV resolution, with the same error of 12.891 mV set by comp_lo. Samples 26, 1 and 2
read 197.265 and -128.516, 158.202 and -173.047, 159.766 and -156.641 mV in every run. In the
eight-transient run at the new setting sample 30 moved by one step instead (145.703 to
144.923 mV).

The 30 samples now take about 9 CPU-minutes against 14 before, still above the 6 we aimed
for. Almost all of the rest is the 17 strobes at this setting.

For the convergence record, the old deck is the tighter setting. The deck as it is now, run
on sample 26 at reltol 1e-4 with chgtol 3e-16 and a 1 ns bound (hand copy), gave 197.265 and
-128.516 mV as well, with 9072 points in 23 CPU seconds. At the new setting with the latch
nodes saved it had 4717 points and a largest latch step of 0.256 V, none over 0.3 V.

## threshold_core

In a run at ff_hot, 89 % of the points lie within 5 ns of a half-clock edge, and the power-up
wait and first track take only 6 % of them. The bench now bounds the step at 4 ns, as the
converter decks do, and keeps the project's reltol=1e-4.

| Setting | Corner | Points | CPU seconds | threshold_hi_mv | threshold_lo_mv | Decisions against before |
|---|---|---|---|---|---|---|
| 1 ns bound (before, signoff sim) | ff_hot | 28 618 | 202 | 130.01 | -130.87 | |
| 4 ns bound (now, signoff sim) | ff_hot | 19 199 | 180 | 130.01 | -130.88 | the same, residues within 4 uV |
| 4 ns, reltol 2e-4 | ff_hot | 16 181 | 162 | 130.01 | -130.87 | the same, 5 uV |
| 4 ns, reltol 5e-4 | ff_hot | 12 915 | 124 | 130.01 | -130.89 | the same, 35 uV |
| 4 ns, reltol 2e-4, chgtol 3e-16 | ff_hot | 31 693 | 255 | 130.01 | -130.86 | the same, 13 uV |
| 4 ns, reltol 5e-4, chgtol 3e-16 | ff_hot | 23 849 | 220 | 130.00 | -130.86 | the same, 16 uV |
| 1 ns bound (before, signoff sim) | ss_cold | 27 841 | 208 | 160.01 | -160.88 | |
| 4 ns bound (now, signoff sim) | ss_cold | 18 890 | 174 | 160.03 | -160.89 | the same, 25 uV |
| 4 ns, reltol 5e-4 | ss_cold | stopped at 13.842 us | | | | |

threshold_error_mv read 19.99 or 20.00 at ff_hot and 10.88 or 10.89 at ss_cold in every
run that finished. The run at reltol 5e-4 stopped with a timestep too small at the strobe of
cycle 24, where latch_p of comp_lo had fallen by 0.34 V in each of the last two steps. So the
bench keeps the project's reltol. With chgtol 3e-16 the truncation test follows the latches,
but in this bench that costs more CPU time than the old deck even at reltol 5e-4, and at 5e-4
it still left 6 latch steps over 0.3 V (largest 0.346 V).

The comparators' latches in this bench do flip inside a step at the project's reltol. Over
the same latch nodes as above, the ss_cold run at the old 1 ns bound has a largest latch step
of 0.770 V and 146 steps over 0.3 V, and the run at 4 ns 0.817 V and 147. The bound does not
change that, but it is a stop waiting to happen, and chgtol is its cure if it ever stops.

The new setting saves about a third of the points and 11 to 16 % of the CPU time, so the
four corners still take about 12 CPU-minutes rather than 8.

For the convergence record, the 1 ns runs are the tighter setting. Every decision is the
same at both corners, the residues differ by at most 25 uV and the thresholds by at most
0.02 mV.

## startup

startup already runs at the converter decks' setting (reltol 2e-4, chgtol 3e-16, trtol 7,
4 ns bound). Its figures need the state at the end of the power-up wait and 140 clocks later
in the same phase of the second conversion, so the run cannot be shorter.

| Run | Corner | Points | CPU seconds | ota_current_error_pct | cm_error_mv | boot_error_pct |
|---|---|---|---|---|---|---|
| as it stands (signoff sim) | ff_hot | 11 761 | 87 | 0.017978 | 1.8216 | 0.007803 |
| as it stands (signoff sim) | ss_cold | 12 203 | 102 | 0.029332 | 0.3338 | 0.0093527 |
| 8 ns bound (hand copy) | ff_hot | stopped at 4.063 us | | | | |

The 8 ns bound stopped with a timestep too small ("cause unrecorded"), so the bench keeps
4 ns and is unchanged.
