# Parameters of the real-number model

The real-number model of the stage and the conversion takes its numbers from transistor runs
at the corner being judged. The command `python3 model/extract.py` makes those runs one after
another on one thread, from the corner's header and the bench's netlist (the OTA, the CMFB
and the Cs/Cf array as extracted layouts, the other blocks as schematics) with
circuits/adc_core.sp on top. It writes `model_params.txt` in the run folder, one
`name = value` a line, and prints the same lines. The decks are in benches/model/ and the
arithmetic is in adcmeasure/modelparams.py. Any ngspice error, failed step or missing value
stops the script with a non-zero exit.

## Runs

| Run | Circuit | Gives |
|---|---|---|
| caps | the extracted array alone, AC at 1 MHz | a check of cs_ff and cf_ff |
| ac_fast, ac_slow | amplify phase held by DC levels, loop broken at the OTA inputs | OTA gain, vos_mv, cp_ff |
| thresholds | both comparators on the ladder, 2 kOhm source, bisection over ten strobes | vth_hi_mv, vth_lo_mv |
| rnoise | one ladder segment of rppd | a check that poly resistors make noise |
| noise_track, noise_amplify_fast, noise_amplify_slow | track and amplify phases held by DC levels, `.noise` at 85 C | the noise figures |
| mdac_fast, mdac_slow | whole core with PWL phases on the sequencer's grid | gain, settling, vref_v |

The held-phase runs hold the bootstrapped gates at 0.6 V plus 0.92 VDD, the closed-switch
Vgs of a bootstrap cell after charge sharing, and give the floating summing nodes and the
CMFB's ctl node their DC level through 1e12 H inductors, which are open above a few Hz.

The MDAC runs follow the power-up wait and the first track of a conversion, then repeat a
short track (10 half-clocks), the hold slot and set B's amplify slot for each input point.
The amplify is stretched, by 840 ns at 25 MHz and 3.36 us at 3.125 MHz, so each point gives
the residue at the normal end of the amplify (160 ns or 1280 ns after it starts) and a
settled one at the end of the stretch. At the slow speed the wait and the first track run
on the fast grid with the slow bias already on, which saves a third of the run. At tt the
whole slow wait moved gain_slow by 4e-6 of itself.

| Point | Held input V0 | d |
|---|---|---|
| a | +0.16 V | +1 |
| b | +0.30 V | +1 |
| c | -0.16 V | -1 (fast speed only) |

## Parameters

| Name | Unit | Meaning and measurement |
|---|---|---|
| cs_ff, cf_ff | fF | Cs (both halves) and Cf of set A per side, mean of the two sides. Every capacitor of the extracted mdac_caps between the summing plate net (sa_p) and the Cs plates (ca1_p, ca2_p) or the Cf plate (fa_p), the extracted coupling included |
| cp_ff | fF | capacitance on the summing node per side beside Cs and Cf in the amplify phase, at the fast speed (the OTA input at its operating point, switch junctions, wiring) |
| ota_gain_fast_db, ota_gain_slow_db | dB | OTA differential gain at 10 Hz, (outp - outn) over (inp - inn) at its pins, inside the loaded loop |
| gain_fast, gain_slow | | static interstage gain, slope of the settled V1 between points a and b |
| settle_fast, settle_slow | | (V1 at the normal end - settled V1) / (settled V1 - V0) at point a, a step of about -0.44 V. A negative value means the residue falls short of its final value |
| vref_v | V | effective DAC reference, (V1(d = -1) - V1(d = +1)) / (2 gain_fast cs/(cs + cf)) at equal V0, taken from points a and c through the measured slope |
| vos_mv | mV | OTA input-referred offset, the operating point's output difference over the DC gain, with nominal devices |
| vth_hi_mv, vth_lo_mv | mV | comparator thresholds referred to the differential residue, nominal devices |
| noise_sample_vrms | V | differential rms that set A holds when it samples the input (kT/C of Cs and Cf through the switches and the 1 kOhm source) |
| noise_residue_vrms | V | differential rms that set B holds when it samples a residue, OTA and switch noise of the amplify loop with set B's own kT/C, the larger of the two speeds |
| noise_input_vrms | V | input-referred rms of one conversion, sqrt(sample^2 + (1 + 1/4 + ... + 1/4^9) residue^2) |

With these names the residue of an amplify is

    V(i+1) = gain * (V(i) - d * cs/(cs + cf) * vref_v) + 2 * vos

and the static gain of the capacitors and the OTA is
(cs + cf)/cf / (1 + (cs + cf + cp)/(cf * A)), with A the OTA gain as a ratio.

The cap_cmim value is computed as the kit's cmim_core model does, with w and l in um:
C = CJ w l + 2 CJSW (w + l), times 1 + TC1 (T - 27) + TC2 (T - 27)^2. CJ is the corner's
cap_carea (1.5 fF/um2 at typical, 10% more at wcs and less at bcs) and CJSW is 40 aF/um.
The caps run checks the sums against ngspice to 1e-4.

## Noise estimates

ngspice has no periodic noise analysis, so the noise figures are estimates from `.noise`
on the held phases. Each is the integrated noise of the charge that a set holds, over the
sum of its capacitors, from 1 kHz to 10 GHz. Below about 1 kHz the leakage of the floating
summing node shapes the spectrum, which the running converter never sees. The runs are at
85 C with the corner's process and supply, and check the temperature they ran at. KLU is
not used, and the rnoise run confirms that rppd gives 4kTR. The hold is counted like an
amplify in noise_input_vrms, which overstates it a little because the hold's feedback
factor is near 1.

## Results

Runs of `signoff sim signoff/sensorcyclicadc.toml model --corner tt --samples 0` and of
`--corner ss_cold,ff_hot`, at commit bf4e968 with the model bench in the configuration.
The OTA, the CMFB and the Cs/Cf array were the extracted layouts.

| Name | tt | ss_cold | ff_hot |
|---|---|---|---|
| cs_ff | 200.8949 | 220.5903 | 181.2021 |
| cf_ff | 200.7794 | 220.4748 | 181.0866 |
| cp_ff | 55.11 | 55.85 | 54.18 |
| ota_gain_fast_db | 75.44 | 75.45 | 73.74 |
| ota_gain_slow_db | 78.91 | 82.74 | 73.12 |
| gain_fast | 1.999307 | 1.999211 | 1.999099 |
| gain_slow | 1.999587 | 1.999745 | 1.998756 |
| settle_fast | 3.0e-7 | -5.1e-5 | 5.0e-6 |
| settle_slow | 8.4e-7 | 6.5e-7 | 4.2e-6 |
| vref_v | 0.59960 | 0.59964 | 0.59954 |
| vos_mv | 2.5e-9 | 4.3e-9 | -6.0e-10 |
| vth_hi_mv | 153.74 | 153.44 | 153.88 |
| vth_lo_mv | -153.74 | -153.44 | -153.88 |
| noise_sample_vrms | 155.6e-6 | 149.6e-6 | 162.7e-6 |
| noise_residue_vrms | 386.0e-6 | 377.1e-6 | 471.6e-6 |
| noise_input_vrms | 472.1e-6 | 460.4e-6 | 568.3e-6 |
| run time | 134 s | 149 s | 159 s |

The symmetric circuit has no systematic offset with nominal devices, so vos_mv is
numerically zero. noise_sample_vrms is within 1% of the kT/C of the extracted array.
Below 1 kHz the integral would grow, to 480 uV for the residue at tt from 100 Hz.

Two effects are in no parameter. The summing plate also couples about 0.1 fF to nets that
follow the output in the amplify phase (outp and the sampling set's plates). That charge
acts as feedback capacitance and lowers the static gain by about 0.024%, which is most of
the difference between the gain equation above (1.99981 at tt) and gain_fast. The hold
slot itself gives V0 about 0.16% below the input at tt, a gain error of the whole
converter that does not touch the interstage gain.
