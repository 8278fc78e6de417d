# Stability of the first-stage common-mode loop

benches/ota_cm_ac.sp measures the loop that holds the common mode of o1p and o1n: the sense devices Msp and Msn, the diode Md (vpref), the mirror Mm, the diode Mn (vl) and the loads M4p and M4n. The loop lies wholly inside the OTA, so the bench carries a copy of circuits/ota.sp (subcircuit ota_cmbrk) whose load gates come out to a port of their own, and breaks the loop there, between vl and the load gates, after Tian. The rest is ota_ac's amplify configuration with the MDAC loop closed at the OTA inputs. The copy must follow circuits/ota.sp. No configuration can break the loop inside an extracted OTA, so the copy carries the drawn OTA's wiring instead: each net's whole extracted capacitance (signoff extract, c only) as a load to vss.

At DC, where the instrumentation inductors hold the summing nodes and ctl, the loop is negative with 48 to 58 dB of gain. Above about 1 Hz (10 kHz at ff_hot, fast) the MDAC capacitors couple the output common mode to the OTA inputs. The output common mode then reaches o1 again through the input pair, most likely through the finite output resistance of the tail device, a positive path of its own, and the loop gain turns by +180 degrees at a nearly flat magnitude. This only marks that, with the loop broken, that positive path is closed; the common-mode loop crosses unity near 4 to 11 MHz where it dominates. With the summing nodes tied to vrefn by 1 F (tt, fast), which removes the positive path, the loop gain falls from 55 dB with one pole near 20 kHz and crosses unity at 11.1 MHz with 74.5 degrees, against 73.5 degrees in the bench (both without the wiring loads). The bench therefore checks the sign at 0.01 Hz and reads the margin as the angle between the loop gain at unity and the negative real axis, with the phase taken modulo 360 degrees.

| Corner | DC loop gain fast / slow (dB) | unity fast / slow (MHz) | margin fast / slow (deg) |
|---|---|---|---|
| tt | 55.1 / 54.2 | 10.2 / 4.1 | 70.3 / 77.1 |
| ss_cold | 56.6 / 58.5 | 10.4 / 4.2 | 81.2 / 85.5 |
| ss_hot | 53.8 / 53.2 | 8.2 / 3.2 | 71.7 / 78.0 |
| ff_hot | 52.6 / 47.7 | 10.0 / 3.7 | 63.8 / 71.6 |

Schematic with the drawn OTA's wiring as loads, after the resizing of doc/notes/ota-stack-headroom.md and with the bench levels of doc/notes/bootstrap-closed-vgs.md. Without the loads the margins were 3 to 4 degrees higher (66.9 degrees at ff_hot, fast).
