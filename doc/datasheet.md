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
| input switches close, tracking starts | 1 | 20 ns |
| track rises | 2 | 40 ns |
| valid rises with the previous conversion's code on dout | 2 (rising edge) | 40 ns |
| valid falls | 4 | 80 ns |
| sampling instant (set A's summing plates open) | 88 | 1.76 us |
| input switches open | 89 | 1.78 us |
| track falls, the multiplexer may switch | 90 | 1.80 us |
| ten decisions, one slot of 11 half-clocks each | 90 to 199 | 1.80 to 4.00 us |

The latency from the sampling instant to valid is 114 half-clocks (57 clocks, 2.28 us at
25 MHz). dout and valid change on the rising clock edge, so they are read on the next
rising edge or on the falling edge between.

After rst_n rises, two clocks of synchronisation and a power-up wait of 32 clocks pass
before the first conversion starts. The wait charges the bootstrap capacitors,
initialises the CMFB and closes the OTA around set A. The first conversion's code is
presented with valid high at half-clock 2 of the second conversion, 135 clocks after
rst_n rises (5.4 us at 25 MHz, 43 us at 3.125 MHz). rst_n may be asserted at any time,
and every output is at a known level while it is low.

### Order of pin changes

At power-up, the supply, the references and ibias come up with rst_n low and the clock
running. rst_n is released once they have settled. The start-up bench ramps them in
50 ns and releases reset at once, and the OTA bias, the output common mode and the boost
capacitors have settled by the end of the power-up wait (start-up rows below).

To go to the slow speed, the clock is lowered to 3.125 MHz first and then slow is
raised. To go to the fast speed, slow is lowered, the conversion that follows passes
with valid low, and then the clock is raised to 25 MHz. The slow pin is registered, and
the new bias takes effect at the next conversion boundary. The conversion that starts
with the new bias has valid low. Raising the clock before the bias has changed runs a
conversion at 25 MHz on a quarter of the OTA current, and that code is presented with
valid high, so the order above must be kept.

## Electrical characteristics

ELECTRICAL_TABLE

## Plots

PLOTS
