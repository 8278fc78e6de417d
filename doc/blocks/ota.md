# OTA

The OTA is a fully differential two-stage Miller amplifier. A PMOS pair at the 0.3 V input common mode drives a telescopic first stage (PMOS cascodes, NMOS cascodes, long NMOS loads). The pair and the cascodes sit in the one PMOS well on vdd, whose body effect lifts the tail node and gives the four stacked devices room at every corner (doc/notes/ota-stack-headroom.md). Each first-stage output drives an NMOS common-source device, and the second-stage PMOS current sources take their gate (ctl) from the CMFB. The Miller capacitors (0.70 pF cap_cmim) go from each output to its first-stage node through a triode NMOS nulling resistor whose gate (vrz) comes from the bias block, so the zero moves with the bias when the slow speed divides every current by 4. The OTA gain is outp - outn = A (inp - inn), so the summing node that carries the feedback from outp (sump in the MDAC switch network) must drive inn.

## Sizes

| Device | W / L (um) | Fingers | Role |
|---|---|---|---|
| Mtail | 16 / 1 | 4 | tail, 4x the bias diode, 17 uA fast at tt |
| M1p, M1n | 12 / 0.3 | 4 | input pair, well on vdd |
| M2p, M2n | 28 / 0.5 | 4 | PMOS cascodes, gate vcp |
| M3p, M3n | 16 / 1 | 4 | NMOS cascodes, gate vcn |
| M4p, M4n | 32 / 2 | 8 | NMOS loads, 4x the load diode |
| Msp, Msn | 1.25 / 0.13 | 1 | sense devices, one second-stage finger |
| Md | 10 / 0.5 | 2 | sense diode (vpref) |
| Mm | 4 / 0.5 | 1 | mirror into the load diode |
| Mn | 8 / 2 | 1 | load diode (vl) |
| M6p, M6n | 10 / 0.13 | 8 | second-stage NMOS |
| M7p, M7n | 40 / 0.5 | 8 | second-stage PMOS, gate ctl |
| Rzp, Rzn | 4 / 1 | 1 | triode nulling resistors, gate vrz |
| Ccp, Ccn | 21.5 x 21.5 | | Miller capacitors, 0.70 pF |

The bias block's vrz branch matches it: a 3 uA (fast) PMOS source, a 1.3 um / 1 um diode of the nulling resistors' own length and a 1.25 um / 0.13 um replica of one sense finger. vcp is 1 uA in 122 kOhm of rppd (0.14 V at tt), and the vcn diode is 0.35 um / 1 um.

## First-stage common-mode loop

The first-stage outputs o1p and o1n hold their common mode with a loop of their own. Two sense devices, each one finger of the second-stage NMOS, have their gates on o1p and o1n and share a diode-connected PMOS (vpref). A mirror of that diode feeds the diode that biases the NMOS loads. If the o1 common mode rises, the sense current rises, the loads sink more and pull it back. The loop settles the o1 common mode at the Vgs of one second-stage finger at its share of the current, so the second stage carries a fixed multiple of the sense current (6.8 times at tt and the fast speed, 5.3 to 8.2 over corners and speeds, 24 uA per side at tt) and follows the tail when the bias is divided.

The diode carries the whole sense current at the current density of the second-stage PMOS. Its voltage (vpref) is therefore the gate voltage the second stage needs, and the CMFB uses it as the reference for its refresh capacitors. The error between vpref and the settled ctl is 2 mV at ss_cold, 3 mV at ss_hot, 11 mV at tt and 24 mV at ff_hot (schematic, fast speed).

The loop cannot be broken in the extracted OTA, so benches/ota_cm_ac.sp drives the references' common mode in the MDAC amplify configuration of ota_ac and fits the closed-loop poles of the common-mode responses. The least damped pole has a damping of 0.66 or more, which is 63.0 degrees of phase margin for a two-pole loop (ss_cold, fast, extracted core), against the project's 45 degrees (doc/notes/ota-first-stage-cm-loop.md).

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| inp, inn | inputs, 0.3 V common mode |
| outp, outn | outputs, 0.6 V common mode, 0.3 to 0.9 V each |
| vbp | tail gate from the bias block |
| vcp | PMOS cascode gate, about 0.14 V |
| vcn | NMOS cascode gate |
| vrz | gate of the triode nulling resistors |
| ctl | second-stage PMOS gate, driven by the CMFB |
| vpref | replica of the settled ctl level, to the CMFB refresh capacitors |

## Operating point

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tail node (V) | 0.79 | 0.83 | 0.79 | 0.74 |
| first-stage output (V) | 0.45 | 0.55 | 0.48 | 0.33 |
| load drains (V) | 0.17 | 0.17 | 0.20 | 0.17 |
| open-loop gain, fast (dB) | 75.4 | 75.4 | 71.8 | 73.7 |
| open-loop gain, slow (dB) | 78.9 | 82.7 | 76.6 | 73.1 |

The currents at tt are 17 uA in the tail, 24 uA in each second-stage side, 7.2 uA in the sense diode and 3.1 uA in the load diode, 76 uA in all at the fast speed and 20 uA at the slow speed (89.7 uA at ss_cold, fast). The gain drops by at most 1.3 dB at a differential output of 0.6 V (0.3 V and 0.9 V on the two sides), at 1.08 V as well. The levels come from the operating point of ota_ac (fast speed), the gains from a schematic run of the OTA and bias alone with 1 pF on each output, its outputs held at 0.6 V by an ideal servo on ctl and its differential output by a DC servo on the inputs.

At ff_hot and the slow speed the first-stage output sits at 0.26 V and the loads are about 20 mV into triode; at ss_hot and the fast speed the PMOS pair and cascodes keep only 11 and 6 mV of Vds above Vdsat. These two cases set the smallest loop gains.

## Layout

layout/ota.tcl places the kit's generators one finger per device and wires them with plain paint, as layout/cmfb.tcl does. The upper row holds every PMOS in one well on vdd: Mtail, the input pair as ABBA ABBA between two dummies, Md and Mm, M7p/M7n and M2p/M2n, each pair ABBA. The lower row holds the NMOS: Mn, the loads M4p/M4n as ABBA ABBA ABBA ABBA between two dummies, M6p/M6n (ABBA), the nulling resistors with the sense devices between them, and M3p/M3n (ABBA). Dummies have every terminal on vdd or vss, so LVS drops them. Every drain, source and gate runs straight on metal2 to its net's metal3 track in one of four channels (above the PMOS row, between the rows for the PMOS gates and for the NMOS gates, below the NMOS row), and metal2 trunks at the right join a net's tracks in different channels. The two sides of each differential net never share a neighbour track or trunk. In a first cut with the tracks side by side, o1p and o1n coupled by 32 fF and the extracted hold margin at ff_hot and the slow speed was 54.6 degrees; apart they couple by under 3 fF. The devices on o1 sit at the right-hand end of their rows, next to the trunks, to keep its tracks short. The two Miller capacitors sit mirrored above the PMOS row and drop their plates to metal4 and then to their tracks. Every port is labelled on its metal3 track.

The block measures 129.6 um by 75.9 um (ota.area_um2 = 9836.5 um²). `signoff run signoff/ota.toml` gives zero DRC errors in the kit's KLayout deck, an LVS match of 22 devices and 12 ports, and 479.9 fF of extracted wiring capacitance (about 48 fF on each first-stage output, 75 fF on each output, 88 fF on vl). The schematic carries no wire loads any more.

## Results

The testbenches ota_ac (amplify, feedback factor about 0.44), ota_unity_ac (hold and track, about 0.88), ota_cm_ac (first-stage common-mode loop) and cmfb_ac (common-mode loop) use the real CMFB, bias, phase driver, MDAC switches and capacitors, comparators and reference ladder. A closed bootstrapped switch's gate is held at its passed level plus 0.96 VDD, the Vgs the bootstrap cell gives after charge sharing (doc/notes/bootstrap-closed-vgs.md), and in track the summing nodes sit at 0.44 V, where the converter puts them.

Schematic (signoff sim signoff/sensorcyclicadc.toml at each corner, both speeds):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| amplify loop gain, fast / slow (dB) | 67.3 / 71.0 | 67.2 / 74.7 | 63.8 / 68.9 | 65.4 / 64.5 |
| amplify phase margin, fast / slow (deg) | 90.0 / 86.1 | 107.5 / 98.9 | 95.6 / 90.5 | 83.4 / 75.9 |
| amplify unity-gain frequency, fast (MHz) | 13.7 | 14.9 | 10.8 | 13.6 |
| hold phase margin, fast / slow (deg) | 91.0 / 83.7 | 117.9 / 107.5 | 101.5 / 91.9 | 79.0 / 65.5 |
| track phase margin, fast / slow (deg) | 100.3 / 93.0 | 124.9 / 114.5 | 108.8 / 100.2 | 89.4 / 76.3 |

Drawn OTA, extracted (capacitance only), the other blocks from the schematic. The amplify margins come from `signoff run signoff/ota.toml` (row ota_phase_margin); the rest from signoff/sensorcyclicadc.toml with a `[[cell]]` entry giving ota its layout and parasitics = "c", a local run that is not committed:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| amplify loop gain, fast / slow (dB) | 67.4 / 71.1 | 67.3 / 74.8 | 63.9 / 69.0 | 65.5 / 64.6 |
| amplify phase margin, fast / slow (deg) | 87.7 / 83.4 | 105.7 / 97.0 | 93.7 / 88.3 | 80.4 / 72.2 |
| amplify unity-gain frequency, fast (MHz) | 13.6 | 15.0 | 10.8 | 13.4 |
| hold phase margin, fast / slow (deg) | 86.2 / 78.7 | 107.4 / 102.9 | 97.1 / 87.4 | 73.5 / 59.7 |
| track phase margin, fast / slow (deg) | 95.5 / 88.0 | 111.6 / 110.3 | 104.5 / 95.9 | 83.5 / 69.8 |

The tightest cases are the hold margin at ff_hot and the slow speed (59.7 degrees extracted against the locked 55), the amplify loop gain at ss_hot and the fast speed (63.8 dB against 60) and the amplify unity-gain frequency at ss_hot (10.8 MHz, just above the 10.6 MHz that the settling budget needs). The residue settles to 0.044 mV at ss_hot on the schematic and 0.039 mV with the extracted OTA, against 0.6 mV.
