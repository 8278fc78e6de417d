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

MODEL_RESULTS
