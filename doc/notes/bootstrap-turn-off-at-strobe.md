# Residue bus pulled at the strobe by a bootstrap turning off

In a converter run at tt (128.25 LSB, two conversions) the output common mode
dipped 70 to 80 mV at every strobe, 140 mV in slot 10, and the difference fell by
about 4% of its value before recovering in about 3 ns. The comparator bench never
showed it, because it drives the comparators from an ideal source.

The sequencer opened a residue switch on the same clock edge as the strobe
(b_res_s at s = 10 of odd slots, a_res_s of even ones, a_res_f at the end of slot
10). When a bootstrap turns off, it grounds the boost capacitor's bottom plate
while the link device still ties the gate to the top plate, so the input device
stays on and the residue bus is pulled toward ground through it for about a
nanosecond.

The residue switches now change at least one half-clock from either strobe edge.
In odd slots b_res_s closes at s = 3 and opens at s = 11, in even slots a_res_s does
the same, and a_res_f opens at the start of the next conversion. The sampled charge
is fixed when the summing plates open at s = 9, so a signal plate that stays on the
output two half-clocks longer changes nothing. To keep every phase on one clock
edge, a_res_s and a_res_f moved to the rising-edge flops and b_res_s to the falling
ones.

We did not change the order inside the bootstrap. Letting go of the gate before
the bottom plate is grounded needs the link device opened while the top plate is
still at the input plus VDD, and then one gate oxide carries that whole voltage
(2.2 V at 1.32 V and a 0.9 V residue) against a rule of VDD + 0.1 V. Grounding
the bottom plate first keeps the top within VDD of the gate at every instant. The
dip now falls where no comparator is deciding, and the in-core threshold row
(threshold_core) measures both thresholds with these switches in place.
