# MDAC switches and capacitor array

The capacitor array holds two sets (A and B) of Cs = Cf = 200 fF per side. Every capacitor is built from one 100 fF cap_cmim unit, 8.11 um square, so Cs is two units (the two halves used by the DAC) and Cf is two units in parallel. The ratio is then set by unit count alone, and the array can be laid out in common centroid. The summing plate of every capacitor is the MIM top plate (PLUS). The signal plate is the bottom plate, which carries the substrate load, and set B's Cf signal plates are wired to outp and outn.

Every switch that passes the input or the residue is an NMOS driven by its bootstrap cell. A half-size dummy sits on the capacitor side of each and is gated by the complement of the switch's phase. The summing plates switch to the summing node or to vrefn through plain NMOS, because 0.3 V leaves them 0.78 V of drive at 1.08 V. The DAC puts each Cs half on vrefp through a PMOS or on vrefn through an NMOS.

## Sizes

| Switch | Device | On-resistance at ss, 1.08 V, -20 C |
|---|---|---|
| input or residue into a Cs half | NMOS 0.3/0.13 um, dummy 0.15/0.13 um | 5.6 kOhm at 0.9 V |
| input or residue into Cf | NMOS 0.6/0.13 um, dummy 0.3/0.13 um | 2.6 kOhm at 0.9 V |
| summing plate to summing node or vrefn | NMOS 2/0.13 um | 1.6 kOhm at 0.3 V |
| DAC to vrefp | PMOS 2/0.13 um | 2 kOhm at 0.9 V |
| DAC to vrefn | NMOS 1/0.13 um | 3 kOhm at 0.3 V |

The pass devices are wider than the 7 kOhm target needs. They cannot be narrower, because the half-size dummy of a Cs-half device is already at the kit's 0.15 um minimum width. Both pass devices still give about 0.5 ns of RC on their capacitor.

The ron_sweep bench measures the bootstrapped residue switches (bootstrap cell plus pass device) while the output is ramped from 0.3 to 0.9 V. The resistance is largest at 0.9 V, where the body effect is largest.

| Corner | ron_max_kohm (Cf device) | ron_half_max_kohm (Cs half) |
|---|---|---|
| ss_cold | 2.55 | 5.55 |
| ss_hot | 2.68 | 5.81 |
| tt | 1.71 | 3.52 |
| ff_hot | 1.52 | 3.05 |

These are schematic results of ron_sweep. The project row holds ron_max_kohm to 7 kOhm at ss_cold.

## Parasitics

Wire loads are placed on every plate in mdac_caps (5 fF on each summing plate, 3 fF on each Cs half signal plate, 5 fF on each Cf signal plate) and on the summing and output straps in mdac_switches (3 fF and 5 fF). With set A on the summing node, an AC check of the switch network at tt gave 12.2 fF on each summing node (the junctions and overlaps of the summing-plate switches that touch it, plus the 3 fF strap). With the 5 fF summing plate wire that is about 17 fF of the 40 fF budget, which leaves about 23 fF for the OTA input. The AC check was a one-off schematic run and is not kept as a bench.

## Sampling

The summing plates open one half-clock before the input switches, so the charge on set A's summing plates is fixed before the input devices inject their channel charge. The whole floating network (three signal plates and the summing plate) then drops by about 150 mV in common mode when the input switches open, with the summing plates settling near 0.15 V. That drop carries no signal and leaves the held charge alone, but note that it lowers the summing plates toward the point where their switch junctions would forward-bias.

The sampler bench reads the held charge as a voltage at half-clock 95 of each of 64 conversions, weighting the three signal plates by their capacitance. A coherent FFT of those samples (no window, fin = 121.09375 kHz at 250 kS/s, 31 cycles in 64 samples) gives the following schematic results. The largest spur is the third harmonic at every corner.

| Corner | SFDR (dB) |
|---|---|
| tt | 81.9 |
| ss_cold | 82.9 |
| ss_hot | 83.7 |
| ff_hot | 88.9 |
| ff, 1.08 V, 85 C | 85.9 |

The specification asks for 62 dB at ss_cold and ss_hot. A run at ss_cold with the step held to 1 ns (0.1 ns printing step) gave 82.8 dB, and its samples differed from those of the normal 10 ns bound by 9 uV at most, so the bench keeps the looser bound. A normal run takes about 1.5 minutes.
