# Summing node below ground at the hold start

At ff_hot and the slow speed the converter read 1007 for an input of 499.25 LSB, a
code error of -4 LSB against a limit of 4. The loss was in set A's hold, and it came
from charge that leaked into the summing node while the node sat below ground.

## Cause

During track the OTA is held in closed loop by set B, so its output keeps set B's last
residue, anywhere within the output range. At the hold start set A's signal plates move
from the input to that output. The sequencer closed set A's residue switches at
half-clock 90 and its summing plates joined the summing node only at 91, so the summing
plates floated and followed the step. With 499.25 LSB on the input the p side plates
fell by about 0.3 V, and sa_p went to -0.104 V and stayed below ground for 141 ns.

The summing-plate switches are 2 um NMOS with their gates at 0 V. Once the summing
plate is below ground it acts as their source, so they conduct from vrefn and from set
B's plates. At ff, 85 C a 2 um, 0.13 um device with 0.3 V across it carries 27 nA with
its source at -0.1 V, 1.7 nA at 0 V and 0.1 nA at +0.1 V (DC operating points of
one device). The charge goes into the side whose input is high, and it grows
exponentially with the depth of the dip, so the error is a gain loss that is largest at
the top of the range. It also depends on what set B held from the conversion before. A
longer channel is no cure, because these devices leak more at longer lengths (165 nA at
0.26 um in the same deck).

## Runs

All runs are at ff_hot. The converter runs are `signoff sim` of the converter bench at
the slow speed (OTA, CMFB and capacitor array extracted, the other blocks from the
schematic), or copies of its run folder with the nodes saved. The MDAC runs are copies
of the model bench's slow MDAC deck (benches/model/mdac.sp with the phases that
model/extract.py writes) with held inputs of 0.23 V and 0.585 V, and the table gives
the held output of the 0.585 V point at the end of the hold (585 mV would be exact).

| Timing | MDAC held output | Converter, 499.25 LSB |
|---|---|---|
| summing plates join at 91, residue switches close at 90 | 577.647 mV | 1007 (-4 LSB) |
| the same at the fast speed | 581.689 mV | |
| the same, summing-plate switches driven to -0.3 V when off | 584.632 mV | |
| summing plates join at 89, set B leaves the loop at 88 | 579.575 mV | |
| as above, and set B's summing plates go to vrefn at 89 | 583.606 mV | 1006 (-5 LSB) |
| the same, summing-plate switches driven to -0.3 V when off | | 1010 (-1 LSB) |
| as above, with Cf at 90 and the Cs halves at 92 | 584.282 mV | 1010 (-1 LSB) |

The -0.3 V rows are diagnostic only: they cut the leakage of the eight summing-plate
switches and change nothing else, and they recover the code. In the converter runs with
the nodes saved, the held output of the second conversion was 4.08 mV below the input
with the old timing. With the summing plates joining at 89 the loop closes as the
plates step, but the OTA at the slow bias still let the summing node reach -0.09 V and
stay below ground for 55 ns, and the held output was 4.26 mV low. With Cf first the
summing node went no lower than +0.008 V and the held output was 0.61 mV low, against
0.27 mV with the leakage cut. Without set B's summing plates on vrefn, sb_n floated
with its Cf on the moving output and reached -0.109 V in the MDAC run, and the off
switch from sumn to sb_n drew charge from the summing node in the same way.

## Fix

The sequencer now puts set A's summing plates on the summing node at 89 and set B's on
vrefn at 89, after set B leaves the loop at 88. Cf goes to the output at 90, so the
first step on the summing node is half as large, and the Cs halves follow at 92, when
the loop on Cf has brought the output close to the input. The power-up wait had the
same order (Cs halves at -54, summing plates at -53), and the summing plates now join
at -55. The sequencer testbench fails when a signal plate of either set closes while
that set's summing plates float. The model bench's MDAC runs and the mdac_settle bench
follow the new timing.

## Checks after the fix

The converter bench gave these codes with the new sequencer (the 499.25 LSB runs from
`signoff sim`, the -499.75 LSB runs from copies of their run folders with only the input
changed, same settings).

| Corner | Speed | 499.25 LSB | -499.75 LSB |
|---|---|---|---|
| ff_hot | slow | 1010 (-1 LSB) | 13 (+1 LSB) |
| ff_hot | fast | 1010 (-1 LSB) | 13 (+1 LSB) |
| tt | slow | 1010 (-1 LSB) | 13 (+1 LSB) |
| ss_hot | slow | 1010 (-1 LSB) | 13 (+1 LSB) |
| ss_cold | slow | 1011 (0 LSB) | 13 (+1 LSB) |

In the saved ff_hot slow run no summing plate went below +0.09 V anywhere in the
second conversion outside the hold start. The model bench at ff_hot now gives a hold
gain of 1.0013 at the slow speed and 1.0019 at the fast one (0.9931 and 1.0004 before),
and mdac_settle at ss_hot still settles to 0.034 mV.
