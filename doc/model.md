# Real-number model

The model in model/adc_model.sv describes the converter one conversion at a time, in
volts, with every number taken from transistor runs at the corner being judged. It
exists for the records that are too long for the transistor converter: the SNDR of a
4096-point sine at each speed, and the DNL and INL of a 65536-point ramp. The transistor
runs and their definitions are described in doc/model_parameters.md. Nothing in the
model is trimmed, and an ideal stage is what it falls back to when no parameters are
loaded.

## Equations

Set A holds the input and amplifies V2, V4, V6 and V8. Set B amplifies V1, V3, V5, V7
and V9. For a set with capacitors Cs and Cf, summing-node parasitic Cp and OTA gain A at
the speed in use, the feedback factor and the static gains are

    beta = Cf / (Cs + Cf + Cp)
    G    = (Cs + Cf) / Cf / (1 + 1 / (A beta))       interstage gain, 2 (1 + gain error)
    Gd   = Cs / Cf / (1 + 1 / (A beta))              DAC gain

and one amplify takes the residue V(i) with decision d to

    Vl     = G V(i) - d Gd Vref + Vos / beta
    Vf     = Vl - e(Vl) / beta + n_residue
    V(i+1) = Vf + s (Vf - V(i))

e(V) = c3 V^3 + c5 V^5 is the OTA's large-signal error at the speed in use, the input that
an output difference V needs beyond V / A, from a DC sweep of the OTA in the held amplify
phase. Over the feedback factor it is the loss of the residue at large swing. It is 1.2 uV
at 0.5 V at tt and the fast speed (extracted core), a residue loss of 3 uV.

where s is the signed share of the step that the transistors leave unsettled at the end
of the amplify phase of that speed (160 ns at 25 MHz, 1280 ns at 3.125 MHz). The hold
is a flip-around of both of set A's capacitors,

    beta_h = (Cs + Cf) / (Cs + Cf + Cp)
    Vl     = Gh (Vin + n_sample) + n_residue + Vos / beta_h
    V0     = Vl - e(Vl) / beta_h

with Gh the linear hold gain that the transistors show, the slope over held inputs of
+0.55, -0.55 and 0 V that each follow the same preceding slot, with the large-signal
error added back. It is not rebuilt from the capacitors, because the sampling network
loses a little of the input in a way that no term above holds. The comparators decide d = +1 above vth_hi, d = -1 below vth_lo and d = 0
between, on V0 to V9, and the code is

    code = clamp(floor((1024 + sum of d_i 2^(10-i)) / 2), 0, 1023)

n_sample and n_residue are Gaussian draws with the rms values of the `.noise` runs at
85 C, from one fixed seed. ngspice has no periodic noise analysis, so these are
estimates, and so is every SNDR figure that contains them.

## The model bench

`python3 -m adcmeasure.model_bench` is the command of the bench `model`. It runs
model/extract.py at the corner, compiles the model with Icarus and runs it three ways
at each speed:

| Record | Input | Figures |
|---|---|---|
| sine | 4096 samples, 2039 cycles (124.5 kHz at 250 kS/s, 15.6 kHz at 31.25 kS/s), -0.5 dBFS | sndr_fast_db, sndr_slow_db, sfdr_fast_db, sfdr_slow_db |
| ramp | 65536 samples from 4 LSB below code 0 to 4 LSB above code 1023 | dnl_lsb, inl_lsb (largest magnitude over both speeds) |
| gains | the model's own G of each set and speed, and its settled residues of set B for the held V0 of points high and low | gain_agreement_pct, the largest of the gains' differences from the transistors' static gains and of the difference of the span between the +0.5 V and -0.5 V residues |

The sine is coherent, so no window is used. DNL is the code density of the ramp over
codes 1 to 1022 against their mean, and INL is its running sum, so the end points are
zero. The amplitude is 0.5 dB below full scale so that the untrimmed offset and gain
error do not clip the peaks.

## Results

From `signoff sim signoff/sensorcyclicadc.toml model --corner CORNER`, one corner a run,
two corners at a time on a shared machine. The parameters came from the extracted OTA,
CMFB and capacitor array with the other blocks as schematics. gain_agreement_pct is the
worst of the four static gains and the two residue spans at +-0.5 V.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| sndr_fast_db | 56.87 | 57.02 | 56.94 | 55.72 | at least 50, stretch 56 |
| sndr_slow_db | 56.92 | 57.09 | 56.96 | 55.71 | at least 50, stretch 56 |
| sfdr_fast_db | 80.02 | 80.14 | 79.13 | 80.05 | |
| sfdr_slow_db | 80.94 | 80.70 | 79.91 | 80.67 | |
| dnl_lsb | 0.260 | 0.292 | 0.275 | 0.276 | stretch at most 0.8 |
| inl_lsb | 0.237 | 0.253 | 0.248 | 0.298 | |
| gain_agreement_pct | 0.0239 | 0.0249 | 0.0228 | 0.0191 | at most 0.1 |
| hold_gain_fast | 0.99966 | 0.99965 | 0.99952 | 0.99957 | |
| hold_gain_slow | 0.99972 | 0.99979 | 0.99953 | 0.99947 | |
| residue span at +-0.5 V, slow, model / transistors (V) | 0.99987 / 0.9998 | 1.0001 / 0.99994 | 0.99933 / 0.99919 | 0.99914 / 0.99913 | |
| noise_input_estimate_uvrms | 472.1 | 460.4 | 460.4 | 568.3 | |
| run time of one corner | 306 s | 289 s | 287 s | 308 s | |

The tt and ff_hot columns come from runs in which the MDAC runs follow the sequencer's
track start (doc/model_parameters.md). The ss_cold and ss_hot columns are from the runs
before that change and were not repeated. The change moved gain_agreement_pct from 0.0225
to 0.0239 at tt and from 0.0353 to 0.0191 at ff_hot, and every SNDR by at most 0.03 dB
(doc/notes/model-phases-follow-sequencer.md).

Since then the MDAC runs take the converter decks' step bounds of 4 ns and 16 ns. In
`signoff sim` runs of the model bench (model with extracted-core parameters) that moved
gain_agreement_pct to 0.0172 at tt and 0.0169 at ff_hot and the SNDR by at most 0.01 dB, and a
corner now takes about 230 CPU seconds on a shared machine (the note on a cheaper model bench).
The 2-core CI run of 3a62d5d gave 0.0217 % at worst (ss_hot).

Before the points for the hold gain and the dc runs were added, the same bench took 189 s
at tt on this machine and 219 to 235 s a corner in the CI run, so the corner now costs
about 90 s more, nearly all of it in the MDAC runs (mdac_fast 96 to 110 s against 66 s,
mdac_slow 106 to 132 s against 49 s). The sequencer's track start put edges at eight more
half-clocks of every short track, and two of the eight points were dropped with it, so the
MDAC runs take about as many time points as before. The SNDR is set by noise: the
ideal model (no parameters loaded) gives 61.5 dB at -0.5 dBFS, and the 85 C noise estimate takes it to
about 57 dB, and to 55.7 dB at ff_hot, where the residue noise is largest. That misses
the 56 dB stretch row at ff_hot, which is listed in signoff/pending. At ff_hot and the slow
speed the held +0.55 V input is 0.27 mV low and the -0.55 V input 0.33 mV high, and the
residue span at +-0.5 V is 0.09 % short of 1 V. The model follows the span within 0.001 %.
The gain agreement of about 0.02 % is mostly extracted coupling from the summing plates to
nets that follow the output during amplify, which acts as feedback capacitance and is in
neither Cs nor Cf (doc/model_parameters.md).

## Against the transistor converter

The model's codes for the seven DC inputs of the converter rows, from the tt parameters
of the `signoff sim` run at 8289e3c with the noise left out (`make model-dc`), set
beside the transistor converter's codes at tt and 250 kS/s from the CI run of commit
f1839c1 (the CI run of 7ff308a gave the same codes).

| Input (LSB) | Ideal code | Model | Transistors |
|---|---|---|---|
| -499.75 | 12 | 11 | 13 |
| -250.75 | 261 | 260 | 261 |
| -128.75 | 383 | 383 | 383 |
| 0.25 | 512 | 512 | 512 |
| 128.25 | 640 | 640 | 640 |
| 250.25 | 762 | 763 | 762 |
| 499.25 | 1011 | 1012 | 1010 |

Both agree at mid-scale, and they part by 1 to 2 LSB toward the ends. These codes came from
the parameters before the hold-gain change. At that time the model widened the range by a
hold gain of 1.0019, the slope between two points with different histories
(doc/notes/model-hold-gain-history.md). The hold gain is now 0.9996 at tt, and the OTA's
large-signal loss is a term of the model. The codes have not been made again with the new
parameters.
