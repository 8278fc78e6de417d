# Gate oxide of a residue switch closing onto a DAC level

Once the converter deck took the largest gate-to-terminal voltage of every
bootstrapped device over a whole conversion, the row failed at ff_hot on the
schematic: 1.56 to 1.58 V against VDD + 0.1 V = 1.42 V (margin -142 mV at
-499.75 LSB, -159 mV at 499.25 LSB). The worst pair was always a residue switch of
set B against its Cs plate (g_rbs_n to cb1_n), at the instant the switch closes.
That plate has just left the DAC at vrefn or vrefp, so for a moment it sits 0.6 V
away from the output that the switch connects it to.

The bootstrap boosted its gate in about 0.3 ns: the link device put the charged top
plate on the gate at once, and a 1 um input device then carried the bottom plate
up to vs. The pass device could not pull its 100 fF plate along in that time. A
bench of one cell, two pass devices and plates left at 0.3 V and 0.9 V (outside
CI, ff, 1.32 V, 85 C, vs = 0.9 V) gave a gate-to-plate peak of 1.69 V.

The link device is now 0.3 um wide and the input device 0.15 um by 1 um. The same
bench then gives a peak of 1.275 V, which is the settled Vgs itself, and the plate
settles to 1.5 mV in 4.7 ns (6.2 ns at ss, 1.08 V, -20 C). The settled Vgs is
unchanged. The weaker input device also draws less from the residue bus when the
cell turns off.

The converter run at ff_hot, 499.25 LSB, that had stopped with "timestep too
small" 2.75 ns after a clock edge, where a bootstrap turned on, ran to its end with
the link device alone narrowed (run outside CI from a copy of the run folder). With
the old cell it also finished at reltol=1e-5 or with the step bounded at 0.25 ns,
each in about 215 s, so the stop was numerical and came from the 0.3 ns boost.
