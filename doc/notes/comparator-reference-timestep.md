# Timestep failures near a metastable decision

In the 30-sample mismatch runs of the comparator bench at ss_cold (schematic), one to three samples stopped with "Timestep too small", always in the last bisection steps and within 3 ns of a strobe edge. The transient failed again when run on its own. At that moment one comparator was resolving an input about 0.15 mV from its threshold, with latch_p and latch_n both near 0.55 V, and ngspice named a ladder node (vrefp or vth_hi) as the trouble.

A 1 pF capacitor on each reference did not help, so the stiff 50 Ohm reference node was not the cause. The bench now sets `rshunt=1e12`, a 1 TOhm shunt on every node, and the three failing samples complete with thresholds in line with the others. The shunt draws about 1 pA per node. Note that other solver settings (abstol, gmin) also carried these transients through but flipped the decision at 0.15 mV of overdrive, so the bisection result is only good to a few tenths of a mV.
