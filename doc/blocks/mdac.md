# MDAC switches and capacitor array

The capacitor array holds two sets (A and B) of Cs = Cf = 200 fF per side. Every capacitor is built from one 100 fF cap_cmim unit, 8.11 um square, so Cs is two units (the two halves used by the DAC) and Cf is two units in parallel. The ratio is then set by unit count alone, and the array is laid out in common centroid. The summing plate of every capacitor is the MIM top plate (PLUS). The signal plate is the bottom plate, which carries the substrate load, and set B's Cf signal plates are wired to outp and outn.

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

## Capacitor array

The array is drawn by layout/mdac_caps.tcl from the PDK's cap_cmim generator. It places the 16 units in a 4 by 4 core with a ring of 20 dummy units around it, 6 by 6 units in all. Each core column holds one set and side, and from the bottom its rows are Cf, Cs half 2, Cs half 1 and Cf again. Cs and Cf then share their centroid in every column, so a linear gradient in either direction leaves the Cs/Cf ratio alone. A gradient across the columns only changes the absolute size of a set, which the interstage gain does not see.

| Column (left to right) | Summing plate | Cs halves | Cf signal plate |
|---|---|---|---|
| 1 | sa_p | ca1_p, ca2_p | fa_p |
| 2 | sb_p | cb1_p, cb2_p | outp |
| 3 | sa_n | ca1_n, ca2_n | fa_n |
| 4 | sb_n | cb1_n, cb2_n | outn |

The sets alternate across the columns. A summing plate therefore never faces its own partner of the other side, whose coupling would count twice against the differential feedback factor. While set A amplifies, set B's summing plates sit on vrefn or hold their charge, so the 1.35 fF between neighbouring columns acts as a load to ground.

The unit is 8.11 um square (MIM), on a 9.31 um Metal5 bottom plate. Units are placed on a 9.91 um pitch across and 11.31 um up. The larger vertical gap leaves room for the Via4 tabs, because Via4 must stay 0.81 um away from the MIM and the Metal5 plate reaches only 0.6 um past it. The generator's Vmim coverage is set to 50 % (ccov 50), which leaves a TopMetal1 patch 3.86 um wide in the middle of each unit. With the full patch, adjacent columns faced each other at 2.2 um and each summing node carried 11.6 fF instead of 7.3 fF (see the design note "Dummy top plates left floating after the Vmim patch was narrowed").

The nets keep to their own layers:

- Summing plates run on a 2 um TopMetal1 strap down the middle of their column. Below the Cf unit the strap steps up through TopVia2 and leaves the array on TopMetal2, above the dummy row. TopVia2 is placed in the gap, off the MIM, because Magic will not stack it on the TopMetal1 of a Vmim array.
- Signal plates drop to Metal4 through a Metal5 tab above each plate and leave at the top of the array, under the core units and the top dummy row. The two Cf units of a column share one riser.
- The dummies have both plates on vss. Their bottom plates are merged into one Metal5 ring, their top plates are joined by a TopMetal1 ring, and six TopVia1 contacts tie the two rings together on the left edge. LVS drops them as shorted dummies.

![Capacitor array layout](../plots/mdac_caps_layout.png)

The picture is made by `$PYTHON_EXE doc/plots/plot_layout.py build/layout/mdac_caps.gds mdac_caps doc/plots/mdac_caps_layout.png TITLE`, which works for any drawn block. The cell is 61.9 um by 71.9 um (4445 um2, the area_um2 figure of the LVS check).

### Ports

Coordinates are the pin centres in the cell, whose origin is the lower left corner of the bottom left dummy plate. The cell extends 3 um beyond the plates on the left, at the bottom and at the top.

| Port | Layer | Edge | x (um) |
|---|---|---|---|
| vss | Metal5 | left | -2.8 |
| sa_p, sb_p, sa_n, sb_n | TopMetal2, 2 um wide | bottom | 14.565, 24.475, 34.385, 44.295 |
| ca1_p, ca2_p, fa_p | Metal4, 0.3 um wide | top | 11.065, 12.065, 17.565 |
| cb1_p, cb2_p, outp | Metal4 | top | 20.975, 21.975, 27.475 |
| ca1_n, ca2_n, fa_n | Metal4 | top | 30.885, 31.885, 37.385 |
| cb1_n, cb2_n, outn | Metal4 | top | 40.795, 41.795, 47.295 |

## Parasitics

The schematic of mdac_caps no longer carries wire loads, because the extracted array replaces them. The table gives the wiring capacitance that Magic extracts for each plate (`signoff extract signoff/mdac_caps.toml mdac_caps`), next to the wire load that the schematic carried before. Ground is vss and the substrate. Own plates are the other plates of the same column, and the summing column counts only summing plates of other columns.

| Net | Schematic wire load (fF) | Extracted total (fF) | to ground | to own plates | to other summing plates | to other signal plates |
|---|---|---|---|---|---|---|
| sa_p | 5 | 7.3 | 4.0 | 1.9 | 1.35 | 0.1 |
| sa_n | 5 | 7.3 | 2.5 | 1.9 | 2.7 | 0.2 |
| sb_p | 5 | 7.3 | 2.5 | 1.9 | 2.7 | 0.2 |
| sb_n | 5 | 7.3 | 4.0 | 1.9 | 1.35 | 0.1 |
| ca1_p | 3 | 9.3 | 3.3 | 5.1 | 0.02 | 0.8 |
| ca2_p | 3 | 9.8 | 3.4 | 5.6 | 0.02 | 0.8 |
| fa_p | 5 | 13.4 | 6.2 | 4.8 | 0.05 | 2.3 |
| ca1_n | 3 | 9.1 | 1.8 | 5.1 | 0.05 | 2.1 |
| ca2_n | 3 | 9.8 | 2.3 | 5.6 | 0.05 | 1.8 |
| fa_n | 5 | 13.4 | 4.6 | 4.8 | 0.10 | 3.9 |
| cb1_p | 3 | 9.1 | 1.8 | 5.1 | 0.05 | 2.1 |
| cb2_p | 3 | 9.8 | 2.3 | 5.6 | 0.05 | 1.8 |
| outp | 4 | 13.4 | 4.6 | 4.8 | 0.10 | 3.9 |
| cb1_n | 3 | 9.1 | 2.7 | 5.1 | 0.02 | 1.3 |
| cb2_n | 3 | 9.8 | 3.1 | 5.6 | 0.02 | 1.0 |
| outn | 4 | 13.7 | 7.2 | 4.8 | 0.05 | 1.6 |

Each summing node carries 7.3 fF against the 5 fF that the schematic assumed. The 1.9 fF to its own plates is the fringe of each TopMetal1 patch and strap onto the Metal5 margin of its own unit, about 0.47 fF per unit on every unit of the column, so it scales Cs and Cf alike. The rest (about 5.4 fF) loads the summing node and costs feedback factor. A summing plate sees at most 0.054 fF of any signal plate of another column, which is below 0.03 % of Cf. The signal plates carry more than their old wire loads, mostly from the Metal4 risers that pass under the other plates of their column. These loads sit on driven nodes (the input, the references and the output), so they cost only drive and settling time.

The switch network still carries its own estimated wire loads on the summing and output straps (3 fF and 5 fF). With set A on the summing node, an AC check of the switch network at tt gave 12.2 fF on each summing node (the junctions and overlaps of the summing-plate switches that touch it, plus the 3 fF strap). With the 5.4 fF that the array adds, that is about 18 fF of the 40 fF budget. The AC check was a one-off schematic run and is not kept as a bench.

## Settling on the extracted array

The configuration signoff/mdac_caps.toml lists only mdac_caps, with its layout, and judges residue_settling on the extracted array. The other blocks come from their schematics through the `.include` lines at the top of the mdac_settle deck. The same deck in the converter's own configuration gave the same figures with and without those lines (tt, schematic array, settle_error_mv 0.0001 and gain_static 1.9992 both ways).

| Corner | settle_error_mv | gain_static | gain_160ns | Run time (s) |
|---|---|---|---|---|
| tt | 0.000 | 1.99957 | 1.99957 | 98 |
| ss_cold | 0.002 | 1.99957 | 1.99957 | 107 |
| ss_hot | 0.006 | 1.99896 | 1.99894 | 98 |
| ff_hot | 0.001 | 1.99908 | 1.99908 | 100 |

These come from `signoff run signoff/mdac_caps.toml` on commit 7e197c6 (extracted capacitor array, every other block from its schematic), which took 3.5 minutes with two runs at a time. Two earlier runs of the same layout gave the same figures, with run times of 101 to 128 s. The limit is 0.6 mV at every corner. The deck writes the residues to six digits (1 uV), so a settling error below that reads as zero. The converter's configuration with the array's layout added (`[[cell]]` mdac_caps, parasitics "c") gave the same 0.006 mV and 1.99896 at ss_hot in `signoff sim signoff/sensorcyclicadc.toml mdac_settle --corner ss_hot`.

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
