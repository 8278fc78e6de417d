# Bootstrap cell

The bootstrap cell holds the gate of its NMOS pass devices one capacitor voltage above their shared source, so the switch resistance barely moves over the 0.3 to 0.9 V input range. It follows the gate booster in Abo and Gray, "A 1.5-V, 10-bit, 14.3-MS/s CMOS Pipeline Analog-to-Digital Converter" (IEEE Journal of Solid-State Circuits, May 1999), with three changes that keep every device within vdd + 0.1 V at 1.32 V:

- The top plate is precharged by a PMOS whose gate is vg itself, in place of a clock doubler. It is on while vg sits at vss and closes as vg is boosted. Its well sits on the top plate.
- The gate of the PMOS that links the top plate to vg is pulled to the bottom plate (which follows vs), not to vss, so that device sees vdd across its oxide and never vs + vdd.
- The vg pull-down goes through a cascode whose source is driven to vdd during the on phase. In steady state the cascode then carries only vs, and vs + vdd appears across it only during the turn-off edge.

The converter has eight cells, one for each source node and phase: the input (g_in), the residue into set A's Cs halves (g_ras), into set A's Cf (g_raf) and into set B's Cs halves (g_rbs), one of each per side.

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| on, on_b | phase from the phase driver and its complement. The pass devices conduct while on is high |
| vs | shared source node of the pass devices (the input pin or the OTA output) |
| vg | boosted gate line to the pass devices |

## Operation

| Node | on low | on high |
|---|---|---|
| top | vdd | vs + 0.92 vdd |
| bottom | vss | vs |
| vg | vss | vs + 0.92 vdd |
| link_gate | vdd | vs |
| discharge | vss | vdd |

The 300 fF boost capacitor drives about 26 fF on vg: the pass gates, the cell's own
devices (most of all the 2 um by 1 um input device) and 3 fF of wire. Charge sharing
therefore costs about 8% of vdd. A one-cell bench with two 0.3 um pass gates and vs at
0.6 V (outside CI, on the schematic) gives a Vgs of 1.104 V at tt, 1.003 V at ss_cold,
1.002 V at ss_hot and 1.199 V at ff_hot.

The boost is slow on purpose. At turn-on the link device first shares the top plate's
charge with vg, and the long input device then carries the bottom plate up to vs over
a few ns. A pass device that closes onto a Cs plate left at a DAC level, 0.6 V away
from vs, pulls that plate along before its gate reaches vs + 0.92 vdd, so the gate
never sees much more than the settled Vgs across its oxide. In the same bench, at ff,
1.32 V, 85 C, with vs at 0.9 V and one plate left at 0.3 V, the gate-to-plate peak is
1.31 V, and the plate settles to 1.5 mV in 4.7 ns (6.1 ns at ss, 1.08 V, -20 C). With the
first sizes (a 1 um link and a 1 um by 0.13 um input device) the peak was 1.69 V (see
doc/notes).

## Device voltages

The converter deck takes the largest gate-to-terminal voltage of every device of all
eight cells, and of every bootstrapped pass device against its capacitor plate, over
the second conversion and the turn-off that ends it, and prints the margin below
vdd + 0.1 V (oxide_margin_mv, which must not be negative: project row bootstrap_oxide,
every corner and input). It also names the worst pair. NMOS bulks are the substrate.
Where a boosted gate lies over one, the channel is inverted and the oxide carries Vgs
and Vgd, so gate-to-substrate is not counted. The sampler deck still prints its own
figure for the two input cells over its whole run, which no row judges. Steady
drain-source voltages are not judged by a row. The cascode carries vs + vdd only in
the turn-off edge, as the plan allows.

In the one-cell bench (every oxide pair, on and off, vs at 0.3, 0.6 and 0.9 V) the
largest oxide voltage is 1.370 V at ff, 1.32 V, 85 C (limit 1.42 V) and 1.167 V at ss,
1.08 V, -20 C (limit 1.18 V). Figures from the converter are in
the README.

## Start-up

With the supply ramped from 0 V in 100 ns and on held low, the boost capacitor reached vdd within 0.2 us at tt, ss_cold and ff_hot (a one-off schematic run of the sampler network, not kept as a bench). The 32-clock power-up wait of 1.28 us therefore leaves a wide margin. The startup bench holds the specification's row for this (bootstrap_startup).
