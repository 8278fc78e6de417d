# sensorcyclicadc datasheet

sensorcyclicadc is a 10-bit cyclic ADC hard macro on IHP SG13G2 (sg13_lv devices) for the
sensor hub of a wearable. It runs from one 1.08 to 1.32 V supply over -20 to 85 C and
converts a 1.2 V p-p differential input at 250 kS/s from a 25 MHz clock, or at
31.25 kS/s from a 3.125 MHz clock with its OTA bias divided by 4. No trimming is needed
or offered. The input is sampled on a capacitor set through bootstrapped NMOS switches,
and one 1.5-bit MDAC stage with two capacitor sets resolves it in ten redundant
decisions. A conversion takes 100 clocks, and the code of each conversion is presented
with a one-clock valid strobe during the next one.

## Block diagram

```
 vinp,vinn --[bootstrap x2]--> set A (Cs, Cf) --+
                                set B (Cs, Cf) --+--> summing node --[ota]--> residue (outp, outn)
 residue --[bootstrap x6]--> signal plates       |        ^              |   ^
 vrefp,vrefn --[ref_ladder]--> vth_hi, vcm, vth_lo  +-DAC-+          [cmfb]  |
 ibias, bias_slow --[bias]--> OTA biases
 residue --[comparator hi, lo]--> comp_hi, comp_lo --> [sequencer] <-- clk, rst_n, slow
 [sequencer] --> phases --> [phase_driver] --> every switch;  dout[9:0], valid, track
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | analog in | 0.3 to 0.9 V each, 0.6 V common mode | differential input, full scale 1.2 V p-p (vinp - vinn from -0.6 to +0.6 V) |
| vrefp | analog in | 0.9 V | positive reference |
| vrefn | analog in | 0.3 V | negative reference, also the summing-plate bias |
| ibias | analog in | 10 uA sunk into the macro | bias current into a diode-connected NMOS |
| clk | digital in | CMOS, VDD | 25 MHz (fast) or 3.125 MHz (slow), 50 % duty cycle; both edges are used |
| rst_n | digital in | CMOS, VDD | reset, active low, asserted asynchronously and released on the clock |
| slow | digital in | CMOS, VDD | 1 selects 31.25 kS/s; synchronised and applied at a conversion boundary |
| dout[9:0] | digital out | CMOS, VDD | code, offset binary (512 at 0 V differential) |
| valid | digital out | CMOS, VDD | high for one clock when dout holds a new code |
| track | digital out | CMOS, VDD | high while the input is tracked; an input multiplexer may switch only while it is low |
| vdd, vss | supply | 1.08 to 1.32 V | one supply for the analog core and the logic |

The code follows code = floor(Vin/LSB + 0.25) + 512, clamped to 0 to 1023, with
LSB = 1.2 V / 1024 = 1.17 mV and Vin = vinp - vinn. An ideal converter therefore
reads code 512 for inputs from -0.25 to +0.75 LSB.

## Timing

The sequencer counts half-clocks, 200 to a conversion. Half-clock h starts on a rising
clock edge when h is even and on a falling one when h is odd. At 25 MHz a half-clock is
20 ns and a conversion 4 us. At 3.125 MHz they are 160 ns and 32 us.

| Event | Half-clock of the conversion | At 25 MHz |
|---|---|---|
| input switches close, tracking starts | 21 | 420 ns |
| track rises | 22 | 440 ns |
| valid rises with the previous conversion's code on dout | 2 (rising edge) | 40 ns |
| valid falls | 4 | 80 ns |
| sampling instant (set A's summing plates open) | 88 | 1.76 us |
| input switches open | 89 | 1.78 us |
| track falls, the multiplexer may switch | 90 | 1.80 us |
| ten decisions, one slot of 11 half-clocks each | 90 to 199 | 1.80 to 4.00 us |

The latency from the sampling instant to valid is 114 half-clocks (57 clocks, 2.28 us at
25 MHz). dout and valid change on the rising clock edge, so they are read on the next
rising edge or on the falling edge between.

### Reset and start-up

After rst_n rises, two clocks of synchronisation and a power-up wait of 32 clocks pass
before the first conversion starts. The wait charges the bootstrap capacitors,
initialises the CMFB and closes the OTA around set A. rst_n may be asserted at any time,
and every output is at a known level while it is low.

Reset sets the bias to the fast speed, and the first conversion boundary applies the
slow pin as it stood at the 33rd rising clock edge after rst_n rises, counted from a
release between two edges. With slow low at that edge, the first conversion's code is
presented with valid high at half-clock 2 of the second conversion, on the 136th rising
clock edge after rst_n rises (about 5.4 us at 25 MHz and 43.4 us at 3.125 MHz). With slow
high at that edge, as in a system that runs at 31.25 kS/s and holds slow high through
reset, the first conversion applies the slow bias and passes with valid low (see "Order
of pin changes"), so the first valid code comes one conversion, 100 clocks, later: on
the 236th rising edge, about 75.4 us at 3.125 MHz. These counts and times are from the
run S named below the table.

A reset during a conversion drops that conversion's code and starts the macro again
as at power-up, with the same wait and the same count of rising edges to the first
valid code as above for the same level of slow. That code is a normal one, because the
start of every track phase sets the charge of both capacitor sets afresh, so nothing of
the interrupted conversion reaches it. For the same reason an input beyond full scale
gives code 0 or 1023 and leaves the next conversion unaffected.

### Order of pin changes

At power-up, the supply, the references and ibias come up with rst_n low and the clock
running. rst_n is released once they have settled. The start-up bench ramps them in
50 ns and releases reset five clocks (200 ns) after the start, and the OTA bias, the
output common mode and the boost capacitors have settled by the end of the power-up wait
(start-up rows below).

To go to the slow speed, the clock is lowered to 3.125 MHz first and then slow is
raised. To go to the fast speed, slow is lowered, the conversion that follows passes
with valid low, and then the clock is raised to 25 MHz. The slow pin is registered, and
the new bias takes effect at the next conversion boundary. The conversion that starts
with the new bias has valid low. Raising the clock before the bias has changed runs a
conversion at 25 MHz on a quarter of the OTA current, and that code is presented with
valid high, so the order above must be kept.

## Electrical characteristics

Min, typical and max are over the four corners of the specification: tt (1.2 V, 27 C),
ss_cold (slow devices and passives, 1.08 V, -20 C), ss_hot (the same at 85 C) and
ff_hot (fast devices and passives, 1.32 V, 85 C). Typical is tt. The source says what was
simulated:

- model: the real-number model (doc/model.md) with this corner's parameters from
  transistor runs on the extracted OTA, CMFB and capacitor array.
- extracted core: the transistor circuit with the OTA, the CMFB and the capacitor array
  from their extracted layouts (capacitance only) and the other blocks as schematics
  with junction areas and estimated wire loads.
- RTL and flow: the sequencer's RTL in Icarus, or its layout from the OpenROAD flow.

Every figure comes from the whole CI run of commit 7ff308a (`bash .ci/run` on a clean
clone) unless the Run column names another.

| Parameter | Condition | Min | Typ | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| resolution | | | 10 | | | bit | design | |
| SNDR | 250 kS/s, 124.5 kHz, -0.5 dBFS | 55.68 | 56.87 | 57.02 | at least 50 | dB | model, noise estimated at 85 C | signoff sim |
| SNDR | 31.25 kS/s, 15.6 kHz, -0.5 dBFS | 55.58 | 56.83 | 57.09 | at least 50 | dB | model, noise estimated at 85 C | signoff sim |
| SFDR | 250 kS/s, 124.5 kHz, -0.5 dBFS | 79.13 | 80.00 | 80.14 | | dB | model | signoff sim |
| SFDR | 31.25 kS/s, 15.6 kHz, -0.5 dBFS | 78.92 | 80.09 | 80.70 | | dB | model | signoff sim |
| sampler SFDR | 121 kHz full-scale sine, 64 samples, ss at 1.08 V | 77.3 | | 80.5 | at least 62 | dB | schematic | CI |
| DNL, largest magnitude | every code, both speeds | 0.275 | 0.276 | 0.381 | at most 0.8 (stretch) | LSB | model | signoff sim |
| INL, largest magnitude | end-point, both speeds | 0.248 | 0.261 | 0.319 | | LSB | model | signoff sim |
| missing codes | | | none | | | | model | CI |
| code error | seven DC inputs from -499.75 to 499.25 LSB, 250 kS/s | -1 | | +1 | within 4 | LSB | extracted core | CI |
| code error | -499.75 and 499.25 LSB, 31.25 kS/s | -4 | | +1 | within 4 | LSB | extracted core | CI |
| offset, untrimmed | code error at 0.25 LSB, nominal devices | 0 | 0 | 0 | | LSB | extracted core | CI |
| offset, untrimmed | 3 mismatch samples, tt, 1.08 V | -1 | | +4 | | LSB | extracted core | CI |
| gain error, untrimmed | from the code errors at -499.75 and 499.25 LSB, 250 kS/s | -0.2 | -0.2 | -0.2 | | % of full scale | extracted core | CI |
| gain error, untrimmed | the same at 31.25 kS/s | -0.5 | -0.2 | -0.1 | | % of full scale | extracted core | CI |
| interstage gain | static, both sets and speeds | 1.9989 | 1.9993 to 1.9997 | 1.9999 | | | extracted core | CI |
| model against transistors | interstage gain, both sets and speeds | 0.023 | 0.024 | 0.037 | at most 0.1 | % | model and extracted core | CI |
| power, analog core | 250 kS/s, every bench source | 109.7 | 125.0 | 125.0 | at most 600 (tt) | uW | extracted core | CI |
| power, analog core | 31.25 kS/s, every bench source | 41.2 | 46.2 | 47.2 | at most 150 (tt) | uW | extracted core | CI |
| power, sequencer | 25 MHz clock, typical corner | | 160.1 | | | uW | flow | CI |
| power, sequencer | 3.125 MHz clock, typical corner | | 20.0 | | | uW | flow, scaled by the clock | CI |
| power, macro | 250 kS/s, analog core and sequencer | | 285.1 | | | uW | extracted core and flow | CI |
| power, macro | 31.25 kS/s, analog core and sequencer | | 66.2 | | | uW | extracted core and flow | CI |
| input range | vinp - vinn | -0.6 | | +0.6 | | V | design | |
| input common mode | | | 0.6 | | | V | design | |
| input capacitance | sampling capacitors Cs + Cf of set A, each input | 362 | 402 | 441 | | fF | extracted array | CI |
| input current | average into vinp, over the DC inputs of the converter rows | -0.030 | 0.010 | 0.064 | | uA | extracted core | CI |
| reference current | average from vrefp, over the same runs | 6.76 | 7.67 | 8.39 | | uA | extracted core | CI |
| bias current | into ibias | | 10 | | | uA | design | |
| input-referred noise | one conversion, at 85 C | 460 | 472 | 568 | | uV rms | .noise estimate | CI |
| start-up | rst_n rising to the first valid code, slow low at the 33rd rising edge | | 136 | | | rising clock edges | RTL | S |
| start-up | the same with slow high at that edge (the first conversion passes with valid low) | | 236 | | | rising clock edges | RTL | S |
| start-up | OTA current error at the end of the wait | | 0.0016 | 0.0082 | at most 5 | % | extracted core | CI |
| start-up | output common-mode error at the end of the wait | | 0.63 | 1.79 | at most 20 | mV | extracted core | CI |
| start-up | boost capacitor error at the end of the wait | | 0.0074 | 0.0094 | at most 5 | % | extracted core | CI |
| setup slack | sequencer at 25 MHz, slow and fast corners, 5 % derate | 3.51 | | | at least 0 | ns | flow | CI |
| hold slack | the same | 0.14 | | | at least 0 | ns | flow | CI |
| area, drawn analog blocks | OTA 9837, CMFB 1640, Cs/Cf array 4445 | | 15922 | | | um2 | layout | CI |
| area, sequencer | placed standard cells (core 24251 um2 at 55 % use) | | 14390 | | | um2 | flow | CI |

The code error is code - 512 - Vin/LSB + 0.25, so an ideal converter reads 0. The
slow-speed row reaches -4 LSB at ff_hot and 499.25 LSB. The model's parameters show
why: at ff_hot and the slow speed set A holds +0.55 V 4.2 mV low and -0.55 V only 0.3 mV
high, a loss at the top of the range that we expect from leakage over the eight times
longer track and hold at 85 C. The mismatch offset comes from the OTA's input stage (doc/mismatch.md),
and the converter has no auto-zero. The 3.125 MHz sequencer power is the 25 MHz figure
times the clock ratio, because almost all of it is clocked, and was not run in the flow.
The whole macro is not drawn yet, so its area is not known. The bootstraps, switches,
comparators, ladder, bias and phase driver are schematics.

The typical input and reference currents are at 0.25 LSB and 250 kS/s. The run S is a
one-off Icarus testbench of rtl/sequencer.sv at commit cdd6920. It releases rst_n a quarter
clock after a rising edge and counts rising clock edges to valid: at 25 MHz with slow low, at
power-up and after a reset in slot 2 of a conversion; at 3.125 MHz with slow low, after a
reset in the track phase; at 3.125 MHz with slow high through a reset in slot 10 and through
one in the track phase of a slow conversion; and at 3.125 MHz with slow changed 1 ns after
each of the rising edges 1 to 40 (low to high) and 30 to 36 (high to low) after rst_n rises,
which shows that the level at the 33rd edge decides. It is not kept.

## Plots

The model rows marked signoff sim come from `signoff sim signoff/sensorcyclicadc.toml model --corner CORNER` at the four corners after the hold-gain change (doc/model.md). The model's spectrum at both speeds and its DNL and INL at tt come from the CI run's
model bench at tt,
made by `PYTHONPATH=. python3 doc/plots/plot_model.py RUN_FOLDER doc/plots/model_tt TITLE`
(it needs matplotlib). The sampler's spectrum is from the CI run of commit f1839c1 at ss_cold, whose held
samples are identical to those of the CI run of 7ff308a. The layouts are
drawn by doc/plots/plot_layout.py from the GDS files that `make layout` and `make flow`
build.

![Model spectrum at tt](plots/model_tt_spectrum.png)
![Model DNL and INL at tt](plots/model_tt_linearity.png)
![Sampler spectrum at ss_cold](plots/sampler_spectrum_ss_cold.png)
![OTA layout](plots/ota_layout.png)
![CMFB layout](plots/cmfb_layout.png)
![Capacitor array layout](plots/mdac_caps_layout.png)
![Sequencer layout](plots/sequencer_layout.png)
