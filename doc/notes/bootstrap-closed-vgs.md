# Gate level of a closed bootstrapped switch

The AC benches (ota_ac, ota_unity_ac) held the bootstrapped gates at the passed level plus VDD. The cell's 300 fF boost capacitor shares its charge with the pass gates, the cell's own devices and its wiring, so a closed switch sees less. Measured once in a short transient of circuits/bootstrap.sp (schematic, signoff sim at each corner): the cell's phase is held low for 1.28 us so that the capacitor charges, then rises through the phase driver, and Vgs of one pass device (source held at 0.3, 0.6 or 0.9 V through 100 Ohm, drain on 100 fF) is read 300 ns later.

| Corner | VDD | residue cell, 0.6 um of pass gate, at 0.3 / 0.6 / 0.9 V | input cell, 1.2 um, at 0.3 / 0.6 / 0.9 V |
|---|---|---|---|
| tt | 1.2 V | 0.969 / 0.963 / 0.958 VDD | 0.966 / 0.960 / 0.954 VDD |
| ss_cold | 1.08 V | 0.971 / 0.965 / 0.960 VDD | 0.969 / 0.962 / 0.956 VDD |
| ss_hot | 1.08 V | 0.972 / 0.966 / 0.960 VDD | 0.969 / 0.962 / 0.956 VDD |
| ff_hot | 1.32 V | 0.965 / 0.960 / 0.955 VDD | 0.961 / 0.956 / 0.950 VDD |

The benches now hold a closed switch's gate at 0.6 V + 0.96 VDD. At the same time the track configuration of ota_unity_ac holds its summing nodes at 0.44 V, where the converter puts them, instead of vrefn. Together they moved no margin by more than 2.4 degrees at any corner and speed. The track loop gain rose by 0.8 to 2.9 dB, because the higher input common mode lifts the tail node and gives the stacked first-stage devices more room; the amplify and hold figures moved by less than 0.2 dB and 0.2 degrees.

A trap met on the way: a pass width written as w={wpass}u in a deck was not 0.6 um but far larger, and the cell could not lift the gate at all (Vgs near -0.5 V). Writing w={wpass*1e-6} gave the figures above. No deck of the project uses the suffix form.

## After the slower boost

The bootstrap's input device was then made 2 um by 1 um, so a pass device that
closes onto a Cs plate left at a DAC level keeps its gate oxide (see the note on
that). Its larger gate shares more of the boost charge. The same kind of transient
(a one-cell bench outside CI: the cell with two 0.3 um pass gates, vs at 0.6 V through
1 kOhm and 600 fF) now gives 1.104 V at tt (0.920 VDD), 1.003 V at ss_cold
(0.929 VDD), 1.002 V at ss_hot (0.927 VDD) and 1.199 V at ff_hot (0.908 VDD). The
AC benches hold a closed gate at 0.6 V + 0.92 VDD.
