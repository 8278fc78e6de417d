# Design notes

This page covers what the blocks' own pages do not: how the sequencer drives the
core, and where the build differs from the architecture plan and why. Block pages
are in doc/blocks, design failures met on the way in doc/notes. Figures in the block
pages come from `signoff sim` runs of the named benches on the schematic, made while
each block was designed; the whole signoff run in the README gave the same values for
the rows it holds. The few figures from one-off decks that are not kept say so.

## Conversion timing

The sequencer counts half-clocks, 200 to a conversion (20 ns each at 25 MHz, 160 ns
at 3.125 MHz). Half-clocks 0 to 89 are track, then ten slots of eleven half-clocks
follow. In slot k (k = 1 to 10), at half-clock s of the slot:

| s | Amplifying set | Sampling set |
|---|---|---|
| 0 | the other set leaves the summing node | its DAC switches open |
| 1 | joins the summing node, Cs halves to the DAC | summing plates to vrefn |
| 2 | | Cs halves to the output |
| 9 | | summing plates open (sample) |
| 10 | both comparators strobe | Cs halves leave the output |
| 11 | decision registered (next slot's s = 0) | |

Set A amplifies in odd slots (slot 1 is the hold, a flip-around with no DAC) and set B
in even ones. A slot is eleven half-clocks, so odd slots start on a rising clock edge
and even slots on a falling one. Each phase was placed so that it only ever changes on
one kind of edge, and it comes straight from a flop clocked on that edge:

| Rising edge | Falling edge |
|---|---|
| a_ref, b_sum, b_res_s, b_d1p, b_d1n, b_d2p, b_d2n, strobe_odd, cm_p1, track, valid, dout, cm_init, bias_slow | a_in, a_res_s, a_res_f, a_sum, a_d1p, a_d1n, a_d2p, a_d2n, b_ref, strobe_even, cm_p2 |

For example, set A's Cs halves join the output at s = 2 of an even slot rather than at
s = 1, because s = 1 of an even slot is a rising edge and a_res_s must stay on falling
edges. The sampling set then tracks the output for 140 ns through about 3 kOhm, which is
still more than 40 time constants.

Track runs from half-clock 1 (input switches close) to 89, with set A's summing plates
opening at 88. The track output falls at 90, one half-clock after the input switches
open, and the multiplexer may switch while it is low. The code of a conversion is added
from its ten decisions at half-clock 2 of the next conversion, when valid is high for
one clock:

    code = floor((1024 + sum of d_i 2^(10-i)) / 2)

with d_i = +1 when comp_hi is set, 0 when only comp_lo is set and -1 otherwise. For
ideal parts this is floor(Vin/LSB + 0.25) + 512.

## Power-up and speed change

Reset is asserted asynchronously and released through a two-flop synchroniser. For 32
clocks after release every bootstrap phase is low, so all eight boost capacitors charge,
set A's summing plates sit on vrefn, and set B holds the summing node on vrefn through
both of its summing-plate switches. The OTA inputs therefore start at their 0.3 V common
mode while the CMFB initialises (cm_init high). Set B releases vrefn at half-clock 1 of
the first conversion and stays in the track loop. cm_init stays high through that
conversion's track phase and falls at half-clock 84, because an OTA offset rails the
outputs while the inputs are pinned and the CMFB must not store that common mode.

The slow pin is synchronised and applied to bias_slow only at a conversion boundary. The
conversion that starts with the new bias has valid low, and cm_init is again high until
half-clock 84 of that conversion.

## Departures from the plan

| Plan | Build | Reason |
|---|---|---|
| CMFB refresh toggles at slot boundaries | it toggles at the boundaries of slots 3 to 10, eight times a conversion | An even number of toggles keeps cm_p1 on rising edges and cm_p2 on falling ones. Slots 1 and 2 would both land within one half-clock of the input sampling. |
| phase_driver holds buffers and inverters | it also holds one NOR gate, which merges strobe_odd and strobe_even into the comparator clock | The strobe must rise on a rising edge in odd slots and on a falling one in even slots, and every sequencer output comes from a single flop. |
| the comparator strobes for one half-clock | the strobe is high from s = 10 to s = 1 of the next slot (40 ns) | The same edge rule. The decision is registered at s = 0, 20 ns into the strobe. |
| the d_cosim wrapper carries every sequencer output | it carries the 22 phases and dout in one 32-bit vector, while valid and track stay inside | ngspice's Icarus bridge stalls on a wider output vector (see doc/notes). The converter deck reads dout at a fixed time, and the Icarus testbench checks valid and track. |
| set A tracks during the power-up wait | every bootstrap phase is low during the wait | A bootstrap charges only while its phase is low. With a_in high through the wait the first conversion held 83% of its input (see doc/notes). |
| the CMFB init runs during the wait and after a speed change | it also runs through the track phase of the first conversion after reset or a speed change, until half-clock 84 | With the summing node pinned in the wait, an offset rails the outputs, and the CMFB kept that common mode (see doc/notes). |
