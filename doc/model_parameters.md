# Parameters of the real-number model

The real-number model of the stage and the conversion takes its numbers from transistor runs
at the corner being judged. Each capacitor set has its own Cs, Cf and static gain, because a
set amplifies every other slot and a fault or a layout error can touch one set alone. The
command `python3 model/extract.py` makes the runs one after another on one thread, from the
corner's header and the bench's netlist (the OTA, the CMFB and the Cs/Cf array as extracted
layouts, the other blocks as schematics) with circuits/adc_core.sp on top. It writes
`model_params.txt` in the run folder, one `name = value` a line, and prints the same lines.
The decks are in benches/model/ and the arithmetic is in adcmeasure/modelparams.py. Any
ngspice error, failed step or missing value stops the script with a non-zero exit.

## Runs

| Run | Circuit | Gives |
|---|---|---|
| caps | the extracted array alone, AC at 1 MHz | a check of Cs and Cf of both sets on both sides |
| ac_fast, ac_slow | set A's amplify phase held by DC levels, loop broken at the OTA inputs | OTA gain, vos_mv, cp_ff |
| thresholds | both comparators on the ladder, 2 kOhm source, bisection over ten strobes | vth_hi_mv, vth_lo_mv |
| rnoise | one ladder segment of rppd | a check that poly resistors make noise |
| noise_track, noise_amplify_fast, noise_amplify_slow | track and amplify phases held by DC levels, `.noise` at 85 C | the noise figures |
| dc_fast, dc_slow | set A's amplify phase held by DC levels, DC sweep of the OTA's differential input | the OTA's large-signal error, ota_cubic and ota_quintic |
| mdac_fast, mdac_slow | whole core with PWL phases on the sequencer's grid | gain of each set, hold gain, settling, vref_v, residues at +-0.5 V |

The held-phase runs hold the bootstrapped gates at 0.6 V plus 0.92 VDD, the closed-switch
Vgs of a bootstrap cell after charge sharing, and give the floating summing nodes and the
CMFB's ctl node their DC level through 1e12 H inductors, which are open above a few Hz.

## MDAC runs

The MDAC runs follow the sequencer's phases (phases_at in rtl/sequencer.sv) edge by edge,
with 1 ns edges through 100 Ohm. The power-up wait and the first track up to half-clock 21
come from the start table that the block benches share (benches/include/start_phases.sp),
and model/extract.py continues each of its sources in series. The first track is whole.
Then each input point gets a short track, the hold slot, set B's amplify of V0 (slot 2) and,
for points a and b, set A's amplify of the V1 that it sampled in slot 2 (slot 3), in which the
CMFB refresh is on its second phase. The amplifies of points a and b are stretched, by 240 ns
at 25 MHz and 960 ns at 3.125 MHz, so they give the residue at the normal end of the amplify
(160 ns or 1280 ns after it starts) and a settled one at the end of the stretch. The other
points are read at the normal end. Set A samples V1 at the end of the stretch, so it
amplifies a settled V1. After slot 3 the next track starts one half-clock late, so set A
leaves the summing node before set B joins it, as at any slot boundary.

A short track has every edge of the sequencer's track in the same order, but it is 17
half-clocks long instead of 90. Set B samples the output that set A's Cs hold for 4
half-clocks instead of 8, set A tracks the input for 3 instead of 68, and every other step
takes one half-clock.

| Edge | Sequencer | Short track |
|---|---|---|
| set A's Cs take the d = 0 charge (a_d1p, a_d2n) | 3 | 1 |
| a_ref opens | 4 | 2 |
| the DAC switches open, a_sum closes | 5 | 3 |
| b_sum opens, a_res_s closes | 6 | 4 |
| b_ref and b_res_s close | 7 | 5 |
| b_ref opens | 15 | 9 |
| a_sum opens | 17 | 10 |
| a_res_s opens, b_sum closes | 18 | 11 |
| a_ref closes | 20 | 12 |
| a_in closes | 21 | 13 |
| a_ref and b_sum open | 88 | 15 |
| a_in opens, a_sum and b_ref close | 89 | 16 |
| hold slot, a_res_f closes | 90 | 17 |

Whole tracks at every point make the fast run half as long again (22587 time points
against 15195 at tt) and the slow run's simulated time more than twice as long. At tt and
25 MHz a run with whole tracks held every V0 within 3 uV of the short tracks and gave both
gains within 2e-5 of themselves and the unfitted hold slope within 3e-6
(doc/notes/model-phases-follow-sequencer.md).

At the slow speed the wait and the first track run on the fast grid with the slow bias
already on, which saves a third of the run. At tt the whole slow wait moved the slow gain by
4e-6 of itself. Both speeds run every point.

| Point | Held input V0 | d of set B | V1 | d of set A | V2 |
|---|---|---|---|---|---|
| a | +0.23 V | +1 | -0.14 V | 0 | -0.28 V |
| b | +0.37 V | +1 | +0.14 V | 0 | +0.28 V |
| c | -0.23 V | -1 | +0.14 V | | |
| high | +0.55 V | +1 | +0.50 V | | |
| low | -0.55 V | -1 | -0.50 V | | |
| zero | 0 V | 0 | 0 V | | |

Each gain is the slope between points a and b at one decision, so the OTA offset and the DAC
term drop out. Set A's slope needs both V1 inside the range of one decision, with V2 well
inside the output swing. The earlier points (0.16 V and 0.30 V) gave V1 of -0.28 V and 0 V,
for which no common decision keeps V2 within 0.3 V, so the points were moved up. The settling
step at point a is -0.37 V.

The hold gain comes from points high, low and zero. Every track begins as the sequencer's
does, with set A's Cs closed around the OTA and set B sampling the outputs they hold, so a
held V0 starts from the same state whatever residue was on the output before. With the
older track, which left set B's last residue on the output, the hold points each followed a
copy of point c (-0.23 V) to give them the same history. With the sequencer's track, two
copies of c held V0 within 3.2 uV of each other after residues of +0.5 V and -0.5 V at tt
and ff_hot, against 170 to 580 uV with the older track, so the copies were dropped. An
earlier hold gain was the slope between points a and b, of which a follows the power-up
wait and b follows set A's amplify. It read 1.0018 at tt, more than a flip-around with a
finite-gain OTA can give. Points high and low also leave set B's residues at +0.5 and
-0.5 V, where the model's large-signal term is checked.

Every amplify was stretched by 840 ns and 3.36 us before the points for the hold gain were
added. At tt the residues at the end of those stretches and at the normal end of the
amplify differed by at most 0.25 uV at either speed, so the shorter stretches and the
unstretched points read the same residues to well below what the gains resolve.

## OTA static transfer

The dc runs hold set A's amplify phase as the ac runs do and sweep the OTA's differential
input in 200 steps over 1.5 times the input that the output swing of 0.6 V needs, centred on
the offset. The input is fitted as a fifth-order polynomial of the output difference over
|Vout| <= 0.6 V. The slope at zero is the gain, which must agree with the ac run's gain at
10 Hz within 5 %, and the odd terms beyond it are the OTA's large-signal error

    e(Vout) = ota_cubic Vout^3 + ota_quintic Vout^5

the input that an output of Vout needs beyond Vout / A. The even terms come from the layout's
small asymmetry and are left out.

## Parameters

| Name | Unit | Meaning and measurement |
|---|---|---|
| cs_a_ff, cf_a_ff | fF | Cs (both halves) and Cf of set A per side, mean of the two sides. Every capacitor of the extracted mdac_caps between the summing plate net (sa_p) and the Cs plates (ca1_p, ca2_p) or the Cf plate (fa_p), the extracted coupling included |
| cs_b_ff, cf_b_ff | fF | the same for set B, from its summing plate (sb_p) to its Cs plates (cb1_p, cb2_p) and, for Cf, to the output (outp), on which set B's Cf plates are wired |
| cp_ff | fF | capacitance on the summing node per side beside Cs and Cf in set A's amplify phase, at the fast speed (the OTA input at its operating point, switch junctions, wiring) |
| ota_gain_fast_db, ota_gain_slow_db | dB | OTA differential gain at 10 Hz, (outp - outn) over (inp - inn) at its pins, inside the loaded loop of set A's amplify |
| gain_b_fast, gain_b_slow | | static interstage gain of set B, slope of the settled V1 over V0 between points a and b |
| gain_a_fast, gain_a_slow | | static interstage gain of set A, slope of the settled V2 over the V1 that set A sampled, between points a and b |
| hold_gain_fast, hold_gain_slow | | linear hold gain, the least-squares slope over points high, low and zero of the held V0 plus e(V0) / beta_hold over the input, with beta_hold = (cs_a + cf_a) / (cs_a + cf_a + cp) |
| ota_cubic_fast, ota_quintic_fast, ota_cubic_slow, ota_quintic_slow | V/V^3, V/V^5 | the OTA's large-signal error e(Vout) at each speed, from the dc runs |
| swing_v0_high_fast, swing_v1_high_fast, swing_v0_low_fast, swing_v1_low_fast (and _slow) | V | held V0 and settled V1 of points high and low, which the model bench compares with the model's residues for the same V0 |
| settle_fast, settle_slow | | (V1 at the normal end - settled V1) / (settled V1 - V0) at point a, set B's amplify. A negative value means the residue falls short of its final value |
| vref_v | V | effective DAC reference, (V1(d = -1) - V1(d = +1)) / (2 gain_b_fast cs_b/(cs_b + cf_b)) at equal V0, taken from points a and c through the measured slope |
| vos_mv | mV | OTA input-referred offset, the operating point's output difference over the DC gain, with nominal devices |
| vth_hi_mv, vth_lo_mv | mV | comparator thresholds referred to the differential residue, nominal devices |
| noise_sample_vrms | V | differential rms that set A holds when it samples the input (kT/C of Cs and Cf through the switches and the 1 kOhm source) |
| noise_residue_vrms | V | differential rms that set B holds when it samples a residue, OTA and switch noise of the amplify loop with set B's own kT/C, the larger of the two speeds |
| noise_input_vrms | V | input-referred rms of one conversion, sqrt(sample^2 + (1 + 1/4 + ... + 1/4^9) residue^2) |

With these names the residue of an amplify by set X (A in slots 3, 5, 7, 9 and B in slots 2,
4, 6, 8, 10) is

    V(i+1) = gain_x * (V(i) - d * cs_x/(cs_x + cf_x) * vref_v) + 2 * vos

and the static gain of the capacitors and the OTA is
(cs + cf)/cf / (1 + (cs + cf + cp)/(cf * A)), with A the OTA gain as a ratio. At large swing the residue loses a further
e(V(i+1)) (cs + cf + cp)/cf, the OTA's large-signal error over the feedback factor.

The cap_cmim value is computed as the kit's cmim_core model does, with w and l in um:
C = CJ w l + 2 CJSW (w + l), times 1 + TC1 (T - 27) + TC2 (T - 27)^2. CJ is the corner's
cap_carea (1.5 fF/um2 at typical, 10% more at wcs and less at bcs) and CJSW is 40 aF/um.
The caps run checks all eight sums (two sets, two sides, Cs and Cf) against ngspice to 1e-4.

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

Runs of `signoff sim signoff/sensorcyclicadc.toml model --corner tt --samples 0`, then the
same with `--corner ss_cold` and `--corner ff_hot`, at commit f7bd02d. The OTA, the CMFB and
the Cs/Cf array were the extracted layouts. The run time is the whole of extract.py on one
thread while other jobs shared the machine.

| Name | tt | ss_cold | ff_hot |
|---|---|---|---|
| cs_a_ff | 200.8949 | 220.5903 | 181.2021 |
| cf_a_ff | 200.7794 | 220.4748 | 181.0866 |
| cs_b_ff | 200.8949 | 220.5903 | 181.2021 |
| cf_b_ff | 200.7794 | 220.4748 | 181.0866 |
| cp_ff | 55.11 | 55.85 | 54.18 |
| ota_gain_fast_db | 75.44 | 75.45 | 73.74 |
| ota_gain_slow_db | 78.91 | 82.74 | 73.12 |
| gain_a_fast | 1.999538 | 1.999908 | 1.999238 |
| gain_b_fast | 1.999335 | 1.999264 | 1.999134 |
| gain_a_slow | 1.999709 | 1.999825 | 1.999228 |
| gain_b_slow | 1.999597 | 1.999740 | 1.998874 |
| hold_gain_fast | 1.001850 | 1.001705 | 1.000362 |
| hold_gain_slow | 1.001784 | 1.001894 | 0.993149 |
| settle_fast | -4.9e-7 | -4.4e-5 | 7.9e-8 |
| settle_slow | 1.8e-7 | 2.0e-7 | -3.9e-6 |
| vref_v | 0.59957 | 0.59962 | 0.59951 |
| vos_mv | 2.5e-9 | 4.3e-9 | -6.0e-10 |
| vth_hi_mv | 153.74 | 153.44 | 153.88 |
| vth_lo_mv | -153.74 | -153.44 | -153.88 |
| noise_sample_vrms | 155.6e-6 | 149.6e-6 | 162.7e-6 |
| noise_residue_vrms | 386.0e-6 | 377.1e-6 | 471.6e-6 |
| noise_input_vrms | 472.1e-6 | 460.4e-6 | 568.3e-6 |
| run time | 209 s | 220 s | 232 s |

The two sets are drawn alike, so their Cs and Cf agree to the digits shown. The symmetric
circuit has no systematic offset with nominal devices, so vos_mv is numerically zero.
noise_sample_vrms is within 1% of the kT/C of the extracted array. Below 1 kHz the integral
would grow, to 480 uV for the residue at tt from 100 Hz.

With tests/faults/mdac_caps_cf_unit_size.patch applied to the same commit (set A's Cf units
drawn 7.81 um wide), the tt run gave cf_a_ff = 193.4257 (3.66% low), gain_a_fast = 2.037515
and gain_a_slow = 2.037725. Set B did not move: cs_b_ff and cf_b_ff were unchanged,
gain_b_fast was 1.999354 and gain_b_slow 1.999624.

The decks run at the corner's reltol of 1e-4, which leaves a numerical error in set A's fast
gain at ss_cold. The mdac_fast deck of that run, rerun with reltol=1e-5, gave
gain_a_fast = 1.999448 and gain_b_fast = 1.999273, so the set A figure in the table is 0.023%
high while set B's moves by less than 0.001%. The same deck at reltol=1e-4 with the step
bound halved gave 1.999667, so the step bound is not the cause. At reltol=1e-5 the deck took
about 1.6 times as long, which we estimate would take the ss_cold run past 4 minutes, so the
decks keep the corner's reltol for now. Against the gain equation, set B lies 0.023% to
0.037% low at every corner and speed, and set A 0.013% to 0.023% low apart from that figure.

At ff_hot, hold_gain_slow is 0.7% below hold_gain_fast, because V0 at point b comes out
1.05 mV lower at the slow speed. This has not been looked into yet.

## Effects in no parameter

The summing plate also couples about 0.1 fF to nets that follow the output in the amplify
phase (outp and the sampling set's plates). That charge acts as feedback capacitance and
lowers the static gain, by different amounts for the two sets because their neighbours
differ. It is most of the difference between the gain equation above (1.99981 at tt, fast)
and the measured gains, 0.024% for set B and 0.013% for set A at tt.

The hold slot's own gain, hold_gain, scales the whole transfer and does not touch the
interstage gain.
