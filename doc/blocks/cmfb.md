# CMFB

The CMFB is a switched-capacitor loop on the second-stage PMOS gates (ctl). Two 100 fF sense capacitors join outp and outn to ctl, and two 50 fF refresh capacitors move between vcm and vpref (cm_p1) and a place across the sense capacitors (cm_p2). If the output common mode rises, ctl rises with it, the PMOS current sources give less current and the outputs fall, so the loop has one inversion. In steady state each sense capacitor holds vcm - vpref, and the output common mode settles at vcm plus the difference between the settled ctl and vpref. vpref comes from the OTA's own replica of the second-stage gate, so that difference stays within 25 mV. In a run of 40 refreshes after init (schematic, fast speed) the output common mode settled 18 mV above vcm at ff_hot and 5 mV below it at ss_cold.

The loop gain is low, about 10 dB at the fast speed, because only the second stage is inside it and the sense capacitors divide against the PMOS gates (ratio near 0.45). The crossover is at 6 to 8 MHz with more than 90 degrees of margin.

## Switches

An NMOS cannot pass 0.6 V at ss, 1.08 V, -20 C, and the PMOS of a gate pair is barely on there. The vcm, vpref and ctl sides therefore use PMOS alone (1 um / 0.13 um, gate at vss when closed), since those nodes sit at 0.56 V or more at every corner. Only the output side, which swings down to 0.3 V, has an NMOS beside its PMOS. The switches move a few femtocoulombs, so an on-resistance of some 100 kOhm still settles a 50 fF refresh capacitor in a few nanoseconds, well within a 220 ns refresh phase.

## Start-up amplifier

No refresh toggles before slot 3 of the first conversion, and each refresh removes only a third of the charge error. While cm_init is high, a small differential-difference amplifier (outp and outn against two vcm devices) drives ctl directly and holds the output common mode at vcm, and the refresh capacitors sit on vcm and vpref. When cm_init falls the amplifier's tail opens, a PMOS pulls its mirror gate to vdd, and the sense capacitors keep the charge of the settled loop.

The amplifier closes a second common-mode loop in parallel with the sense capacitors. Below a few MHz it is an integrator on ctl in series with the second stage, which is another one on the outputs, so we keep its gm low and let the sense capacitors carry the loop through the crossover. Its tail is therefore a quarter of a bias unit (Mab, 1 um by 8 um, about 0.25 uA). The tail switch (Mas) sits between the cascode and the pair's source node, because at the bottom of the tail it let the tail nodes discharge ctl after the mirror was already off. The release now moves the output common mode by no more than about 4 mV at the fast speed (schematic). The note "Start-up loop short of margin at the slow speed" tells how both changes came about.

In the power-up wait set B ties the summing nodes to vrefn, so the OTA runs open loop and only the start-up amplifier and the sense capacitors hold the common mode. Both cmfb_force and cmfb_init_ac start from this state: s_b_sum, s_b_ref and s_a_ref high, set A's Cs halves on the DAC at d = 0 (s_a_d1p and s_a_d2n high), s_cm_init and s_cm_p1 high, and every bootstrapped switch open with its gate at vss.

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| outp, outn | OTA outputs |
| vcm | common-mode target, 0.6 V from the ladder |
| ctl | to the second-stage PMOS gates of the OTA |
| vpref | replica gate level from the OTA |
| ibias | bias gate, for the start-up amplifier's tail |
| cm_p1, cm_p1_b | refresh capacitors on vcm and vpref (only cm_p1_b drives a device) |
| cm_p2, cm_p2_b | refresh capacitors across the sense capacitors |
| cm_init, cm_init_b | start-up amplifier on, refresh capacitors on vcm and vpref |

## Layout

layout/cmfb.tcl places the kit's generators and wires them with plain paint. The twelve refresh and init PMOS and the three PMOS of the amplifier's mirror share one well in the upper row, with the p-side switches on the left, the n-side ones mirrored on the right, and Ma5, Ma7 and Ma6 in the middle. The lower row holds the NMOS, with Ma1, Ma3, Ma4 and Ma2 side by side in that order so the outp/outn pair and the vcm pair share one centroid. Every drain, source and gate runs straight on metal2 to its net's metal3 track in one of four channels (above the PMOS row, below it, above the NMOS row and below it), and metal2 trunks at the right join a net's tracks in different channels. The capacitors form a row above everything, refresh capacitors outside and sense capacitors inside, mirrored about the centre of the transistor rows. Each capacitor drops its bottom plate (metal5) and its top plate (TopMetal1 through an island of metal5) to metal4 and then to its track. Every port is labelled on its metal3 track. cm_p1 drives nothing inside the block, so its port is a short piece of track.

The block measures 38.7 um by 42.4 um (1639.8 um² as signoff reports it). `signoff run signoff/cmfb.toml` gives zero DRC errors in the kit's KLayout deck, an LVS match of 28 devices and 14 ports, and 157.3 fF of extracted wiring capacitance. The schematic carries no wire loads any more.

## Benches

| Bench | State | Prints |
|---|---|---|
| cmfb_ac | amplify phase, refresh capacitors on vcm and vpref and then across the sense capacitors, loop broken on ctl | phase_margin_deg twice, after the sign check |
| cmfb_init_ac | power-up wait with cm_init high, loop broken on ctl | phase_margin_deg after the sign check |
| cmfb_force | power-up wait, two copies started from outputs at 0.05 V and at VDD - 0.05 V, cm_init high for 32 clocks | cm_error_mv, the larger common-mode error at 2 us (16 us at the slow speed) |

cmfb_ac holds the closed bootstrapped residue switches at 0.6 V + 0.96 VDD. That is the gate-source voltage of the bootstrap cell after charge sharing, measured once in a 1.2 us transient of circuits/bootstrap.sp with its source at 0.6 V and two 0.3 um pass gates on vg (1.153 V at tt, 1.040 V at ss_cold, 0.956 VDD at ff_hot). The other two benches keep every bootstrapped switch open. cmfb_ac includes the circuits of the blocks around the CMFB, so the configuration of the drawn CMFB can list the CMFB alone. In the whole-converter configuration, where those blocks are listed, it gives the same figures (98.4 and 95.0 degrees at tt and ff_hot, fast, with and without the includes).

## Results

Phase margin of the switched-capacitor loop (cmfb_ac, the smaller of the two refresh states), extracted layout, from `signoff run signoff/cmfb.toml`:

| Speed | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| fast (deg) | 97.9 | 100.3 | 97.9 | 94.6 |
| slow (deg) | 105.1 | 109.2 | 104.9 | 101.9 |

The same bench on the schematic with its former wire loads (`signoff sim signoff/sensorcyclicadc.toml cmfb_ac`) gave 98.5, 101.1, 98.6 and 95.2 degrees at the fast speed and 105.8, 110.0, 105.6 and 102.6 degrees at the slow speed.

Phase margin of the start-up loop (cmfb_init_ac) and the forced-start error (cmfb_force), schematic with its former wire loads, from `signoff sim signoff/sensorcyclicadc.toml` with the bench added to the configuration:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| start-up loop margin, fast (deg) | 71.8 | 76.0 | 74.1 | 69.7 |
| start-up loop margin, slow (deg) | 59.5 | 66.0 | 60.8 | 54.1 |
| cm_error_mv, fast | 2.2 | 1.0 | 1.3 | 4.3 |
| cm_error_mv, slow | 4.9 | 3.5 | 5.1 | 12.9 |

With the CMFB's layout added to the whole-converter configuration as a cell with `parasitics = "c"` (a local test, not part of that configuration yet), the extracted CMFB gave these figures from `signoff sim signoff/sensorcyclicadc.toml`:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cmfb_ac margin, fast (deg) | 97.9 | | | 94.6 |
| cmfb_ac margin, slow (deg) | 105.1 | | | 101.9 |
| start-up loop margin, fast (deg) | 72.6 | 75.1 | 74.9 | 72.1 |
| start-up loop margin, slow (deg) | 55.4 | 61.5 | 57.1 | 50.3 |
| cm_error_mv, fast | 5.7 | | | 1.6 |
| cm_error_mv, slow | 3.5 | | | 7.9 |

Empty cells were not run. In the whole-converter startup bench with this CMFB (schematic, `signoff sim signoff/sensorcyclicadc.toml startup`) the output common mode still ends the wait within 1.3 mV of vcm at tt and 0.8 mV at ff_hot. One run of cmfb_ac or cmfb_init_ac takes 2 to 5 s, and one run of cmfb_force takes 11 to 13 s at the fast speed and 67 to 90 s at the slow speed.
