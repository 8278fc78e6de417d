# Comparator thresholds moved outward by tail kickback

The first cut of the comparator had a 2 um / 0.13 um tail device. In the comparator bench (schematic, tt, no mismatch) both thresholds sat about 45 mV outside +-150 mV, at +195.6 mV and -195.6 mV, and the decision took only 0.6 ns.

When clk rises, the tail node falls from about 0.57 V to ground in well under a nanosecond and pulls the input gates down through Cgs. The residue pair comes from the OTA through about 2 kOhm and dips by some 15 mV, while the taps hold still on their decoupling capacitors. At the threshold each side has one gate near 0.675 V and one near 0.525 V, and the device at the higher voltage has far more gm, so a common-mode dip on the signal pair alone favours the reference side. Both comparators then need more signal to trip.

We made the tail weak and long (0.3 um / 2 um). The tail now falls slowly, the kick current is small, and the pair integrates for about 2 ns before the latch fires. The same bench now gives +153.7 mV and -153.7 mV at tt, with a decision time of 3.1 ns at ss_cold.
