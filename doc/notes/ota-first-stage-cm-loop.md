# Stability of the first-stage common-mode loop

The loop that holds the common mode of o1p and o1n runs through the sense devices Msp and Msn, the diode Md (vpref), the mirror Mm, the diode Mn (vl) and the loads M4p and M4n. It lies wholly inside the OTA, so it cannot be broken in the extracted OTA that the models configuration simulates.

## Earlier bench and its flaw

The first bench broke the loop in a hand copy of circuits/ota.sp, with the load gates taken out to a port and the drawn wiring added as lumped loads. The copy had to be kept in step with the block by hand, and it never saw the extracted OTA. It also read the margin with the phase taken modulo 360 degrees, because above about 1 Hz the MDAC capacitors close a positive path through the input pair's tail and turn the broken loop's phase by +180 degrees. A loop that crossed the negative real axis with a gain above 1 would have passed that reading. Its figures (schematic with the drawn wiring as loads, fast / slow) were 70.3 / 77.1 degrees at tt, 81.2 / 85.5 at ss_cold, 71.7 / 78.0 at ss_hot and 63.8 / 71.6 at ff_hot.

## Closed-loop poles instead of a broken loop

benches/ota_cm_ac.sp now holds the OTA by name, so the models configuration simulates its extracted layout, in ota_ac's amplify configuration with the MDAC loop closed. Both reference sources carry the same AC stimulus through their 50 Ohm. Through set A's Cs it moves the summing nodes and the input pair's tail, and through the ladder it moves vcm. Nothing is added to the OTA, the CMFB or the network. The deck writes the responses of the o1 common mode, the output common mode, vl and vpref from 1 kHz to 1 GHz, and the post step fits common poles to all four (vector fitting, 24 poles, data mirrored to negative frequencies so that the poles come in conjugate pairs, unstable poles left where they fall). A fit that misses any response by more than 1e-3 of its peak fails the run, and so does a missing or garbled file.

The figure is set by the least damped pole between 5 kHz and 200 MHz whose own peak (|r| / |Re p|) reaches 1e-3 of its response's peak. Its damping ratio zeta is turned into the phase margin of the two-pole loop L(s) = wn^2 / (s (s + 2 zeta wn)), whose closed-loop pair has that damping:

PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))

so 45 degrees is zeta = 0.42, and a pole on or right of the imaginary axis gives 0 or -90 degrees. Every pole of the common-mode half circuit counts, not only those of the first-stage loop, so the reading is never looser than a margin of that loop alone.

ngspice's .pz was tried first on the same circuit at tt and the fast speed. It had not finished after 300 s, so it was dropped.

## Results

Models configuration (extracted OTA, CMFB and array), `signoff sim signoff/sensorcyclicadc.toml ota_cm_ac --corner CORNER`, both speeds. About 2 s of ngspice and 1 s of fitting a run.

| Corner | least damped pole fast / slow (MHz) | damping fast / slow | margin fast / slow (deg) |
|---|---|---|---|
| tt | 13.05 / 5.73 | 0.782 / 0.901 | 69.1 / 73.6 |
| ss_cold | 164.7 / 68.2 | 0.662 / 0.834 | 63.0 / 71.2 |
| ss_hot | 10.39 / 4.45 | 0.805 / 0.913 | 70.1 / 73.9 |
| ff_hot | 12.00 / 4.90 | 0.686 / 0.811 | 64.4 / 70.3 |

Where the first-stage loop's pair sets the figure (tt, ss_hot, ff_hot) it agrees with the broken loop within 1 to 4 degrees, the new figure being the lower. At ss_cold and the fast speed the first-stage pair sits at 12.7 MHz with a damping of 0.945, and a smaller pair at 165 MHz (0.662) sets the figure. At ss_cold and the slow speed the pair at 68 MHz sets it.
