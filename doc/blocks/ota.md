# OTA

The OTA is a fully differential two-stage Miller amplifier. A PMOS pair at the 0.3 V input common mode drives a telescopic first stage (PMOS cascodes in the pair's own well, NMOS cascodes, long NMOS loads). Each first-stage output drives an NMOS common-source device, and the second-stage PMOS current sources take their gate (ctl) from the CMFB. The Miller capacitors (0.7 pF cap_cmim) go from each output to its first-stage node through a triode NMOS nulling resistor whose gate (vrz) comes from the bias block, so the zero moves with the bias when the slow speed divides every current by 4. The OTA gain is outp - outn = A (inp - inn), so the summing node that carries the feedback from outp (sump in the MDAC switch network) must drive inn.

## First-stage common-mode loop

The first-stage outputs o1p and o1n hold their common mode with a loop of their own. Two sense devices, each one finger of the second-stage NMOS, have their gates on o1p and o1n and share a diode-connected PMOS (vpref). A mirror of that diode feeds the diode that biases the NMOS loads. If the o1 common mode rises, the sense current rises, the loads sink more and pull it back. The loop settles the o1 common mode at the Vgs of one second-stage finger at its share of the current, so the second stage carries a fixed multiple of the sense current (about 6.7 times, 25 uA per side at the fast speed and tt) and follows the tail when the bias is divided.

The diode carries the whole sense current at the current density of the second-stage PMOS. Its voltage (vpref) is therefore the gate voltage the second stage needs, and the CMFB uses it as the reference for its refresh capacitors. The error between vpref and the settled ctl is below 3 mV at ss_cold and ss_hot, 12 mV at tt and 25 mV at ff_hot (schematic, fast speed).

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| inp, inn | inputs, 0.3 V common mode |
| outp, outn | outputs, 0.6 V common mode, 0.3 to 0.9 V each |
| vbp | tail gate from the bias block |
| vcp | PMOS cascode gate, about 0.1 V |
| vcn | NMOS cascode gate |
| vrz | gate of the triode nulling resistors |
| ctl | second-stage PMOS gate, driven by the CMFB |
| vpref | replica of the settled ctl level, to the CMFB refresh capacitors |

## Operating point

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tail node (V) | 0.71 | 0.78 | 0.72 | 0.62 |
| first-stage output (V) | 0.41 | 0.51 | 0.43 | 0.29 |
| load drains (V) | 0.14 | 0.14 | 0.17 | 0.15 |
| open-loop gain, fast (dB) | 74.9 | 75.8 | 71.0 | 70.9 |
| open-loop gain, slow (dB) | 76.8 | 82.0 | 74.3 | 69.1 |

The currents at tt are 17 uA in the tail, 25 uA in each second-stage side, 7.4 uA in the sense diode and 2.2 uA in the load diode, 77 uA in all at the fast speed and 20 uA at the slow speed. The gain drops by at most 2.3 dB at a differential output of 0.6 V (0.3 V and 0.9 V on the two sides), at 1.08 V as well. These figures come from a schematic run of the OTA and bias alone, with its outputs held at 0.6 V by an ideal servo on ctl.

## Results

The testbenches ota_ac (amplify, feedback factor about 0.44), ota_unity_ac (hold and track, about 0.88) and cmfb_ac (common-mode loop) use the real CMFB, bias, phase driver, MDAC switches and capacitors, comparators and reference ladder. The bootstrapped gates are held at the passed level plus VDD. Figures are from the schematic (signoff sim at each corner, both speeds).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| amplify loop gain, fast / slow (dB) | 66.2 / 68.6 | 66.9 / 73.4 | 62.7 / 66.3 | 62.3 / 60.7 |
| amplify phase margin, fast / slow (deg) | 83.5 / 82.3 | 94.2 / 93.3 | 86.5 / 84.7 | 77.5 / 73.2 |
| amplify unity-gain frequency, fast (MHz) | 14.1 | 14.2 | 10.8 | 13.8 |
| hold phase margin, fast / slow (deg) | 78.7 / 76.3 | 99.0 / 97.1 | 84.5 / 80.7 | 67.7 / 59.7 |
| track phase margin, fast / slow (deg) | 86.4 / 84.9 | 106.2 / 104.0 | 91.2 / 88.3 | 76.7 / 69.8 |

The tightest cases are the amplify loop gain and the hold margin at ff_hot and the slow speed, and the amplify unity-gain frequency at ss_hot, which sits just above the 10.6 MHz that the settling budget needs.
