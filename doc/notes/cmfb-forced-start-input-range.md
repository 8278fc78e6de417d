# Forced start latched with the outputs high

In the first run of cmfb_force the copy that started with its outputs at 0.05 V never recovered, and its output common mode sat at 0.93 V. In track the summing nodes float, and when the outputs left 0.05 V the capacitors carried the summing nodes up with them, to 0.89 V. The PMOS input pair then turned off, the first-stage common-mode loop pulled o1p and o1n down to 0.19 V, and the second-stage NMOS turned off as well. The CMFB drove ctl to vdd, but with both output devices off nothing could bring the outputs down.

The loop itself has no way out of this state, so the summing nodes must have a defined level while the output common mode moves by hundreds of millivolts. In the testbench each summing node now returns to vrefn through 1 MOhm (0.5 us), and both starts settle. In the converter the same holds only if the summing plates sit at vrefn, or are refreshed there, until the CMFB init has settled. The start-up testbench should show this from a supply ramp.
