# Nulling resistor tracks gm2 only roughly

The triode nulling resistors take their gate from vrz, which sits one narrow-diode Vgs above a replica of the first-stage output level. The replica is one second-stage finger at 2 uA, while the real level is set by the sense devices, whose drains sit at vpref. Through the drain-induced barrier lowering of the 0.13 um devices the replica is 29 mV low at ss_cold and 22 mV high at ff_hot, and the product of the nulling resistance and gm2 runs from 0.7 (ff_hot, slow) to 3.7 (ss_cold, fast).

At ss_cold the zero then lies below the crossover and the margins exceed 90 degrees. At ff_hot and the slow speed the zero is near infinity, and the hold margin is the smallest of all at 59.7 degrees, with a compensation capacitor of 0.7 pF where 0.6 pF would have left 56 degrees. A replica with a wide nulling diode in weak inversion was tried and tracked no better, because the error is in the level under it. A replica whose drain follows vpref would remove most of it.
