# Second-stage current set by narrow sense devices

In the first cut the first-stage common-mode loop sensed o1p and o1n with 0.8 um devices, 1/25 of the second-stage NMOS (20 um in four 5 um fingers). The second stage was meant to carry 25 times the sense current, but the narrow devices have a higher threshold, and the ratio came out at 37 at tt, 48 at ss_cold and 30 at ff_hot. The second stage drew 48 uA per side instead of 25, and the CMFB reference (vpref), which assumes the nominal ratio, was 43 mV away from the settled ctl at ss_cold.

Each sense device is now one 2.5 um finger of the second-stage device, which is eight such fingers. The ratio is 6.7 at tt and moves by about 10% over the corners, mostly from the different drain voltages of the two devices.
