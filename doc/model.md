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

    Vf     = G V(i) - d Gd Vref + Vos / beta + n_residue
    V(i+1) = Vf + s (Vf - V(i))

where s is the signed share of the step that the transistors leave unsettled at the end
of the amplify phase of that speed (160 ns at 25 MHz, 1280 ns at 3.125 MHz). The hold
is a flip-around of both of set A's capacitors,

    V0 = Gh (Vin + n_sample) + n_residue + Vos (Cs + Cf + Cp) / (Cs + Cf)

with Gh the hold gain that the transistors show. It is not rebuilt from the capacitors,
because the sampling network loses a little of the input in a way that no term above
holds. The comparators decide d = +1 above vth_hi, d = -1 below vth_lo and d = 0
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
| gains | the model's own G of each set and speed | gain_agreement_pct against the transistors' static gains |

The sine is coherent, so no window is used. DNL is the code density of the ramp over
codes 1 to 1022 against their mean, and INL is its running sum, so the end points are
zero. The amplitude is 0.5 dB below full scale so that the untrimmed offset and gain
error do not clip the peaks.

## Results

From the model bench in the whole CI run of commit 7ff308a, which gave the same
figures as `signoff sim signoff/sensorcyclicadc.toml model --corner CORNER --samples 0`
at commit 8289e3c. The parameters came from the extracted OTA, CMFB and capacitor array
with the other blocks as schematics.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| sndr_fast_db | 56.83 | 56.94 | 56.92 | 55.68 | at least 50, stretch 56 |
| sndr_slow_db | 56.82 | 57.04 | 56.94 | 55.67 | at least 50, stretch 56 |
| sfdr_fast_db | 81.12 | 80.88 | 77.42 | 79.44 | |
| sfdr_slow_db | 80.36 | 81.16 | 81.40 | 78.31 | |
| dnl_lsb | 0.373 | 0.358 | 0.262 | 0.292 | stretch at most 0.8 |
| inl_lsb | 0.280 | 0.287 | 0.269 | 0.321 | |
| gain_agreement_pct | 0.0236 | 0.0250 | 0.0231 | 0.0374 | at most 0.1 |
| noise_input_estimate_uvrms | 472.1 | 460.4 | 460.4 | 568.3 | |
| run time of one corner | 229 s | 235 s | 229 s | 219 s | |

The run times are from the CI run, which ran other benches beside these, one thread
each. The SNDR is set by noise: the
ideal model (no parameters loaded) gives 61.5 dB at -0.5 dBFS, and the 85 C noise estimate takes it to
about 57 dB, and to 55.7 dB at ff_hot, where the residue noise is largest. That misses
the 56 dB stretch row at ff_hot, which is listed in signoff/pending. The gain agreement
of about 0.02 % is mostly extracted coupling from the summing plates to nets that follow
the output during amplify, which acts as feedback capacitance and is in neither Cs nor
Cf (doc/model_parameters.md).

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

Both agree at mid-scale, and they part by 1 to 2 LSB toward the ends. The model widens
the range by its hold gain of 1.0019, which the MDAC run measures at held inputs of 0.23
and 0.37 V. The transistor converter narrows it by about 0.2 %. At the ends of the range
the first four or five residues sit between 0.5 and 0.6 V, at the edge of the OTA's output swing, where we
expect the OTA to lose gain. The model takes the OTA gain at small signal, so it does
not hold that loss. This was not checked by a run of the OTA at large swing.
