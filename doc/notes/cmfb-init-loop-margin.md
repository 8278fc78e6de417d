# Start-up loop short of margin at the slow speed

The first run of cmfb_init_ac, the loop-gain bench of the common-mode loop that the
start-up amplifier closes while cm_init is high, gave 39.7 degrees at ff_hot at the slow
speed and 46.8 degrees at ff_hot at the fast speed (schematic, 45 degrees needed). Below
a few MHz the amplifier is an integrator on ctl and the second stage is another one on
the outputs, so the loop falls at 40 dB a decade until the sense capacitors take over.
At the slow speed the output pole drops with the OTA current while the amplifier keeps
its full 1 uA tail, so the crossover moved into that region.

The tail device is now a quarter of a bias unit (1 um by 8 um). With 0.25 uA the pair
stays in weak inversion and its gm drops by about four, so the sense capacitors carry the
loop through the crossover. The worst margin is now 54.1 degrees (ff_hot, slow).

Lowering the tail current first made the forced-start row worse, 19.3 mV at ff_hot and
the fast speed against 13.4 mV before (limit 20 mV). The error came from the release and
not from the init itself, because the common mode was within 0.5 mV of vcm just before
cm_init fell and 17 mV above it 130 ns later. The tail switch sat under Mab, so when it
opened the tail nodes kept discharging into ctl through Ma3 and Ma4 after Ma7 had
already turned the mirror off. With the 8 um tail device this charge grew, and ctl is a
floating node once init ends. The tail switch now sits between the cascode and the
common source node of the pair, so only that node's own few femtofarads are left to
charge when it opens. The step is now 3.6 mV at ff_hot, fast, and cmfb_force gives
4.3 mV there.
