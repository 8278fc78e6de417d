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
| 0 | the other set leaves the summing node | its DAC switches open, and the Cs halves of the set that sampled before leave the output |
| 1 | joins the summing node, Cs halves to the DAC | summing plates to vrefn |
| 3 | | Cs halves to the output |
| 9 | | summing plates open (sample) |
| 10 | both comparators strobe | |
| 11 | decision registered (next slot's s = 0) | Cs halves leave the output |

Set A amplifies in odd slots (slot 1 is the hold, a flip-around with no DAC) and set B
in even ones. A slot is eleven half-clocks, so odd slots start on a rising clock edge
and even slots on a falling one. Each phase was placed so that it only ever changes on
one kind of edge, and it comes straight from a flop clocked on that edge:

| Rising edge | Falling edge |
|---|---|
| a_ref, a_res_s, a_res_f, b_sum, b_d1p, b_d1n, b_d2p, b_d2n, strobe_odd, cm_p1, track, valid, dout, cm_init, bias_slow | a_in, a_sum, a_d1p, a_d1n, a_d2p, a_d2n, b_ref, b_res_s, strobe_even, cm_p2 |

No switch on the residue bus (a_res_s, a_res_f, b_res_s) changes within a half-clock
of either strobe edge, because a bootstrap that turns off pulls the bus for a
nanosecond or two. The sampling set's Cs halves therefore join the output at s = 3,
after the strobe of the slot before has fallen at s = 1, and leave it at s = 11, one
half-clock after this slot's strobe has risen. The sampled charge is fixed at s = 9,
when the summing plates open, so the two extra half-clocks on the output change
nothing. The sampling set then tracks the output for 120 ns through about 3 kOhm,
still more than 40 time constants.

Track starts by setting set B's charge. At the end of a conversion set B still closes
the OTA with the charge of the last residue but one, which can lie beyond the rails
after an over-range input, and after a reset its Cs halves hold whatever they had when
rst_n fell. Set A's Cs halves therefore take the d = 0 DAC charge at half-clocks 3
and 4, set B leaves the summing node at 6, and set A's Cs close the OTA at 7 as in the
power-up wait. Set B's summing plates sit on vrefn from 7 to 14 with its Cs halves on
the output, so set B samples outputs at vcm with no difference. Set A leaves the
summing node at 17 and set B joins it again at 18, with 20 ns of open loop in between.
Set A then tracks the input from half-clock 21 (input switches close) to 89, with its
summing plates opening at 88. Set B stays in the loop until 88, and its summing plates
go to vrefn at 89. Set A's summing plates join the summing node at 89, its Cf goes to
the output at 90 and its Cs halves at 92. The output still holds set B's last residue
when the hold starts, so set A's signal plates step by up to 0.9 V (differential) onto
it. With Cf alone the step on the summing node is half as large, and by 92 the loop has
brought the output close to the input, so the Cs halves barely move it. The summing
node then stays above ground, where the off NMOS switches on it leak too little to
matter (see the design note "Summing node below ground at the hold start"). Set A's Cf
stays on the output until the next conversion starts. The track output falls at 90, one half-clock after the input switches
open, and the multiplexer may switch while it is low. The code of a conversion is added
from its ten decisions at half-clock 2 of the next conversion, when valid is high for
one clock:

    code = floor((1024 + sum of d_i 2^(10-i)) / 2)

with d_i = +1 when comp_hi is set, 0 when only comp_lo is set and -1 otherwise. For
ideal parts this is floor(Vin/LSB + 0.25) + 512.

## Power-up and speed change

Reset is asserted asynchronously and released through a two-flop synchroniser. The
32-clock power-up wait runs on the conversion grid at half-clocks -64 to -1, so every
phase still comes from a flop of one edge type. Under reset and for the first four
clocks every bootstrap phase is low, so all eight boost capacitors charge. Set B holds
the summing node on vrefn through both of its summing-plate switches, set A's summing
plates sit on vrefn and its Cs halves take the d = 0 DAC charge (one half on vrefp,
one on vrefn, on each side).

At half-clock -56 set A's summing plates leave vrefn and set B leaves the summing
node. The DAC switches open and set A's summing plates join the summing node at -55,
and set A's Cs halves go to the output at -54. From then on the OTA is in closed loop
around set A's Cs. Both sides hold the same charge, so the outputs sit at vcm with no
difference other than the OTA offset over the loop's feedback factor (wait_difference_mv
in the converter deck). Set B leaves vrefn at -5, while that loop still holds, and
joins the summing node at -4, when set A's Cs leave the output. Set A leaves the
summing node at -3 and its summing plates return to vrefn at -2. The first conversion
then starts with set B in the track loop and a known charge on its Cf, and the start
of track sets its Cs halves as in every conversion.

cm_init is high through the wait and the first conversion's track phase and falls at
half-clock 84.

The slow pin is synchronised and applied to bias_slow only at a conversion boundary. The
conversion that starts with the new bias has valid low, and cm_init is again high until
half-clock 84 of that conversion.

## Departures from the plan

| Plan | Build | Reason |
|---|---|---|
| CMFB refresh toggles at slot boundaries | it toggles at the boundaries of slots 3 to 10, eight times a conversion | An even number of toggles keeps cm_p1 on rising edges and cm_p2 on falling ones. Slots 1 and 2 would both land within one half-clock of the input sampling. |
| phase_driver holds buffers and inverters | it also holds one NOR gate, which merges strobe_odd and strobe_even into the comparator clock | The strobe must rise on a rising edge in odd slots and on a falling one in even slots, and every sequencer output comes from a single flop. |
| the comparator strobes for one half-clock | the strobe is high from s = 10 to s = 1 of the next slot (40 ns) | The same edge rule. The decision is registered at s = 0, 20 ns into the strobe. |
| the converter benches run the sequencer's RTL in d_cosim | they run a Yosys gate netlist of rtl/sequencer.sv as XSPICE gates and flip-flops, and the Icarus testbenches run the RTL | d_cosim cannot take back a step that ngspice rejects, which stopped the converter decks at random (see doc/notes). The converter decks read every code where valid is high. |
| set A tracks during the power-up wait | the wait pins the summing node for four clocks and then closes the OTA around set A's Cs, charged at the d = 0 DAC levels | A bootstrap charges only while its phase is low, and an OTA left open loop rails its outputs on its offset (see doc/notes). |
| the CMFB init runs during the wait and after a speed change | it also runs through the track phase of the first conversion after reset or a speed change, until half-clock 84 | The CMFB init then ends with the OTA long in closed loop (see doc/notes). |
| set A tracks for the whole of track with set B in the loop | for the first eleven clocks of track set A's Cs close the OTA at the d = 0 charge while set B samples the outputs, and set A tracks from half-clock 21 | Set B otherwise carries the residue of slot 9 into the hold after an over-range input, and the charge it had before a reset into the first conversion after it (see doc/notes). |
| residue switches open at the strobe edge (s = 10) | they open at s = 11 and close at s = 3 | A bootstrap turning off pulled the residue bus while the comparators integrated (see doc/notes). |
| no decoupling in the macro | 10 pF of MIM between vdd and vss in adc_core | The strobe and driver edges stiffened the supply node so far that ngspice stopped (see doc/notes). |
