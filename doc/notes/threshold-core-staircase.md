# threshold_core: the staircase did not bracket comp_lo at ff_hot

The 2-core CI run of 4340b7b failed the row comparator_threshold_core at ff_hot: the post
step found no comp_lo decision high anywhere on the staircase, which then reached from
-166 to -130 mV in 3 mV steps. comp_hi read 136.97 mV at ff_hot in the same run, tt
142.97 and -140.42 mV, ss_cold 160.97 and -161.42 mV, ss_hot 151.95 and -152.41 mV. The
row allows 25 mV, but the staircase only reached 20 mV on the inner side, so a threshold
between 20 and 25 mV inward could not be measured. The old phases had put ff_hot at
18.6 mV, and the bench's phases that now follow the sequencer moved it past the end.

The staircase now spans 36 mV either side of +-150 mV in 6 mV steps, the same 26 cycles.
signoff sim runs of the bench at ff_hot and ss_cold (schematic comparators in the core
with the extracted OTA, CMFB and array):

| Corner | threshold_hi_mv | threshold_lo_mv | threshold_error_mv |
|---|---|---|---|
| ff_hot | 130.01 | -130.87 | 19.99 |
| ss_cold | 160.01 | -160.88 | 10.88 |

A figure is the midpoint between the highest level decided low and the lowest decided
high, so it is good to 3 mV. At ff_hot comp_hi read 130.01 mV against 136.97 mV with the
finer staircase, more than the resolution of either. Each level follows the level of the
cycle before it, and set B keeps the charge of the hold it sampled, so the threshold read in
the core depends a little on the staircase. That was not looked into further, and the
figures of this row carry that uncertainty of several mV.
