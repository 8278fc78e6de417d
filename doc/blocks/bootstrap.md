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
| top | vdd | vs + 0.96 vdd |
| bottom | vss | vs |
| vg | vss | vs + 0.96 vdd |
| link_gate | vdd | vs |
| discharge | vss | vdd |

The 300 fF boost capacitor drives about 12 fF on vg (three pass gates of 1.2 um in all for an input cell, the cell's own gates and junctions, and 3 fF of wire), so charge sharing costs about 4% of vdd. For example, at ss, 1.08 V, -20 C the input cell gives a Vgs of 1.032 V at vs = 0.9 V and 1.045 V at vs = 0.3 V. vg rises and falls in about 1 ns. At 85 C the leakage of the off devices lowers vg by about 4 mV over the 1.78 us track phase.

## Device voltages

The sampler bench prints the largest voltage the rule covers (max_device_v) and the gate-oxide margin (oxide_margin_mv, 1000 (vdd + 0.1 V - largest oxide voltage), which must not be negative). Oxide pairs are gate to source, drain and well of every device, over the whole run. Drain-source pairs are taken over the whole run for every device except the cascode, whose drain-source voltage is read in steady state at half-clocks 80 and 95 of every conversion. NMOS bulks are the substrate. Where a boosted gate lies over one, the channel is inverted and the oxide carries Vgs and Vgd, so gate-to-substrate is not counted.

Schematic results of the sampler bench (the two input cells):

| Corner | max_device_v (V) | Limit vdd + 0.1 V | oxide_margin_mv | Cascode peak at turn-off (V) |
|---|---|---|---|---|
| tt | 1.243 | 1.30 | 82.1 | not read |
| ss_cold | 1.149 | 1.18 | 54.5 | 1.44 |
| ss_hot | 1.132 | 1.18 | 80.2 | not read |
| ff_hot | 1.348 | 1.42 | 91.6 | 1.35 |
| ff, 1.08 V, 85 C | 1.110 | 1.18 | 92.4 | not read |

The largest value is the drain-source voltage of the link_gate pull-downs, which see vdd plus a few tens of millivolts of edge coupling when bottom is grounded.

## Start-up

With the supply ramped from 0 V in 100 ns and on held low, the boost capacitor reached vdd within 0.2 us at tt, ss_cold and ff_hot (a one-off schematic run of the sampler network, not kept as a bench). The 32-clock power-up wait of 1.28 us therefore leaves a wide margin. The startup bench holds the specification's row for this (bootstrap_startup).
