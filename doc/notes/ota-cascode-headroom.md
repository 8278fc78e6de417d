# NMOS cascode in triode at ff_hot

The first-stage output sits at the Vgs of the second-stage NMOS, which is only 0.29 V at ff_hot (0.22 V at the slow speed). The first cascode bias came from a 0.3 um / 4 um diode, whose long channel has a much higher threshold than the 0.5 um cascode, so the load drains sat at 0.26 V at tt and 0.25 V at ff_hot. At ff_hot the first-stage output was 0.28 V, the NMOS cascode was left with 35 mV and the open-loop gain fell to 55 dB.

The vcn diode now has the cascode's own length (1 um) at about nine times its current density, which puts the load drains at 0.14 to 0.17 V at every corner. The second-stage NMOS uses 0.13 um, whose threshold is about 0.1 V above that of longer devices, to keep the first-stage output high enough at ff_hot. With wider loads and cascodes the open-loop gain at ff_hot is now 70.9 dB (fast) and 69.1 dB (slow).
