# Timestep failures near a metastable decision

In 30-sample mismatch runs of the comparator bench at ss_cold (schematic), one to three samples stopped with "Timestep too small", always in the last bisection steps and within 3 ns of a strobe edge. A failing transient failed again when run on its own. At that moment one comparator was resolving an input 0.15 to 0.3 mV from its threshold, with latch_p and latch_n both near 0.55 V, and ngspice named a ladder node (vrefp, vth_hi or tap_825) as the trouble. With plain resistors in place of the rppd segments the same transient completed, so we suspect the rppd model at very small steps.

Neither a 1 pF capacitor on each reference nor a 1 TOhm shunt on every node (rshunt) removed the failures. Each only moved them to other samples. The bench now sets reltol=1e-5, ten times tighter than the project default. Every known failing transient then completes, the full 30-sample run at ss_cold passes all samples, and a run takes about 20% longer. Note that solver settings of this kind change the decision at 0.15 mV of overdrive, so the bisection result is good to a few tenths of a mV.

The bench has since moved to reltol=2e-4 with chgtol=3e-16, the converter decks' setting, which keeps every latch step under 0.3 V at a third fewer points. The records are in the note "Cheaper comparator, threshold_core and startup benches", section comparator.
