# CMFB

The CMFB is a switched-capacitor loop on the second-stage PMOS gates (ctl). Two 100 fF sense capacitors join outp and outn to ctl, and two 50 fF refresh capacitors move between vcm and vpref (cm_p1) and a place across the sense capacitors (cm_p2). If the output common mode rises, ctl rises with it, the PMOS current sources give less current and the outputs fall, so the loop has exactly one inversion. In steady state each sense capacitor holds vcm - vpref, and the output common mode settles at vcm plus the difference between the settled ctl and vpref. vpref comes from the OTA's own replica of the second-stage gate, so that difference stays within 25 mV. In a run of 40 refreshes after init (schematic, fast speed) the output common mode settled 18 mV above vcm at ff_hot and 5 mV below it at ss_cold.

The loop gain is low, about 10 dB at the fast speed, because only the second stage is inside it and the sense capacitors divide against the PMOS gates (ratio near 0.45). The crossover is at 6 to 8 MHz with more than 90 degrees of margin.

## Switches

An NMOS cannot pass 0.6 V at ss, 1.08 V, -20 C, and the PMOS of a gate pair is barely on there. The vcm, vpref and ctl sides therefore use PMOS alone (1 um / 0.13 um, gate at vss when closed), since those nodes sit at 0.56 V or more at every corner. Only the output side, which swings down to 0.3 V, has an NMOS beside its PMOS. The switches move a few femtocoulombs, so an on-resistance of some 100 kOhm still settles a 50 fF refresh capacitor in a few nanoseconds, well within a 220 ns refresh phase.

## Start-up amplifier

No refresh toggles before slot 3 of the first conversion, and each refresh removes only a third of the charge error. While cm_init is high, a small differential-difference amplifier (outp and outn against two vcm devices, 1 uA of tail) drives ctl directly and holds the output common mode at vcm, and the refresh capacitors sit on vcm and vpref. When cm_init falls the amplifier's tail opens, a PMOS pulls its mirror gate to vdd, and the sense capacitors keep the charge of the settled loop. The release moves the output common mode by about 10 mV.

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| outp, outn | OTA outputs |
| vcm | common-mode target, 0.6 V from the ladder |
| ctl | to the second-stage PMOS gates of the OTA |
| vpref | replica gate level from the OTA |
| ibias | bias gate, for the start-up amplifier's tail |
| cm_p1, cm_p1_b | refresh capacitors on vcm and vpref |
| cm_p2, cm_p2_b | refresh capacitors across the sense capacitors |
| cm_init, cm_init_b | start-up amplifier on, refresh capacitors on vcm and vpref |

## Results

cmfb_ac breaks the loop on ctl with a double injection and prints the margin twice, with the refresh capacitors held on vcm and vpref and with them across the sense capacitors. cmfb_force starts two copies of the OTA in its track loop from outputs at 0.05 V and at VDD - 0.05 V, with cm_init high for 32 clocks, and prints the larger common-mode error at 2 us (16 us at the slow speed). Figures are from the schematic (signoff sim).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| phase margin, fast (deg) | 98.5 | 101.1 | 98.6 | 95.2 |
| phase margin, slow (deg) | 105.8 | 110.0 | 105.6 | 102.6 |
| cm_error_mv, fast | 9.9 | 7.4 | 10.3 | 13.2 |
| cm_error_mv, slow | 13.3 | 10.3 | 14.7 | 17.2 |
