# Room for the four stacked devices of the first stage

The first stage stacks four devices between the tail node and ground: the PMOS pair and its cascodes above the first-stage output o1, the NMOS cascodes and loads below it. The tail sits one pair Vsg above the 0.3 V input common mode, and o1 sits at the Vgs of one second-stage finger. At 85 C each device needs about 0.13 to 0.16 V (about 4.7 kT/q) to stay saturated, so the stack needs 0.55 to 0.6 V and had only 0.58 V (ff_hot, slow speed) to 0.76 V (ss_hot, fast). Wherever a device fell into triode the loop gain fell with it: 60.7 dB at ff_hot, slow (NMOS loads and cascodes squeezed, o1 at 0.23 V) and 62.7 dB at ss_hot, fast (PMOS cascodes squeezed).

Four changes, found by reading Vds - Vdsat of each device at every corner and speed:

- The pair's well moved from the tail to vdd (the cascodes' too, so all PMOS share one well). The body effect lifts the tail by 10 mV at ss_cold to 55 mV at ff_hot, most at 1.32 V where vdd - tail is largest.
- The pair is 12 um instead of 16 um, which lifts the tail by about 15 mV more and takes 4 fF off each input.
- The second-stage NMOS (and with it each sense device and the vrz replica) has 1.25 um fingers instead of 2.5 um. Its Vgs, and so o1, rises by about 45 mV (0.29 to 0.33 V at ff_hot, fast), which goes to the NMOS cascodes there. The device is still in weak inversion, so gm2 falls by only about 15%.
- The PMOS cascode gate vcp is 0.14 V instead of 0.12 V at tt (rppd 235 um instead of 211 um), and the vcn diode is 0.35 um instead of 0.45 um, which gives the loads 10 to 20 mV more.

The PMOS cascodes are 28 um instead of 20 um for a slightly lower Vdsat. At ff_hot and the slow speed the loads are still 20 mV into triode (o1 at 0.26 V), and at ss_hot and the fast speed the PMOS pair and cascodes keep only 11 and 6 mV, so these two cases still set the smallest loop gains (64.6 and 63.8 dB).

## Nulling resistor

The triode nulling resistor was 0.5 um long and its drive diode in the bias block 1 um long. The shorter device has a threshold about 20 mV higher (the reverse short-channel effect of this process), and at ss_cold the vrz branch had so little room below vdd = 1.08 V that its PMOS source fell into triode and carried 1.6 uA instead of 2.2 uA. Both made the resistor too large at ss_cold and too small at ff_hot: its product with gm2 ran from 0.7 (ff_hot, slow) to 3.7 (ss_cold, fast), and to 4.4 with the narrower second stage. The resistor is now 1 um long like its diode (1.3 um wide, 0.5 um before), whose lower threshold lowers vrz by about 80 mV, and the vrz branch carries 3 uA at the fast speed, close to the sense device's current, so the replica's Vgs is closer to o1. The product now runs from 1.07 (ff_hot, slow) to 5.6 (ss_cold, fast). The hold margin at ff_hot and the slow speed is 65.5 degrees on the schematic and 59.7 degrees with the drawn OTA extracted, with the Miller capacitors back at 0.70 pF (21.5 um) once the layout showed what its wiring takes.

The upper end has a cliff: with the drive diode 1.5 um wide (product near 6.5 at ss_cold, fast) the zero falls so far below the crossover that the track loop crosses unity near 260 MHz, and the track margin at ss_cold falls from 125 to 70 degrees, then to 19 degrees at 2.2 um. The 1.3 um diode sits below that cliff by about 13% in width (1.25 um while the schematic carried its estimated wire loads). The zero still follows gm2 only roughly: gm2 itself varies 1.8 times between ss_cold and ff_hot at the fast speed, because the sense devices' drains sit at vpref (0.58 V at ss_cold, 0.98 V at ff_hot) while the second stage's sit at 0.6 V, and drain-induced barrier lowering moves their current ratio from 8.2 to 5.8.
