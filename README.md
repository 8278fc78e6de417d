# sensorcyclicadc

sensorcyclicadc is a 10-bit cyclic ADC hard macro on IHP SG13G2 (sg13_lv devices,
1.2 V) for the sensor hub of a wearable. It converts a 1.2 V p-p differential input at
0.6 V common mode at 250 kS/s from a 25 MHz clock, or at 31.25 kS/s from 3.125 MHz with
the OTA bias divided by 4 (pin slow). One 1.5-bit MDAC stage with two capacitor sets
recirculates the residue through ten redundant decisions. Every switch that passes the
input or the residue is an NMOS whose gate is bootstrapped to VDD above its source, so
the converter keeps working at 1.08 V, where a transmission gate cannot pass a mid-rail
residue. A SystemVerilog sequencer makes the phases on both clock edges and adds the
redundant digits into the code.

```
 vinp,vinn --[bootstrap x2]--> set A (Cs, Cf) --+
                                set B (Cs, Cf) --+--> summing node --[ota]--> residue (outp, outn)
 residue --[bootstrap x6]--> signal plates       |        ^              |   ^
 vrefp,vrefn --[ref_ladder]--> vth_hi, vcm, vth_lo  +-DAC-+          [cmfb]  |
 ibias, bias_slow --[bias]--> OTA biases
 residue --[comparator hi, lo]--> comp_hi, comp_lo --> [sequencer, SV] <-- clk, rst_n, slow
 [sequencer] --> phases --> [phase_driver] --> every switch;  dout[9:0], valid, track, bias_slow
```

## Results

Every figure below comes from the schematic (transistors with junction areas and
estimated wire loads), on the run named beside it. Nothing has been drawn or extracted
yet, so no figure comes from an extracted layout. The real-number model is not built.

@@RESULTS@@

The rows that the specification binds on extracted transistors (OTA loop gain and
phase margin, residue settling) are met here on the schematic only. They stay open in
signoff/pending until the OTA, the CMFB and the capacitor array are drawn and judged in
configurations of kind analog.

## Getting started

On a fresh machine of this project's kind, from the repository root:

```
make convert            # one DC input (VIN_LSB=128.25 by default) through the transistor converter at tt
bash .ci/run            # what CI runs: Python tests, the sequencer testbench and signoff, whole
```

`make convert` installs numpy and pytest if they are missing, builds the sequencer for
d_cosim and prints the code and the code error. `make convert VIN_LSB=-250.75 CORNER=ss_cold`
picks another input or corner. `.ci/run` installs what it needs (make from Debian,
numpy and pytest from PyPI into build/venv) and then calls `make test`, which is the
test command: `pytest`, the Icarus testbench of the sequencer, and
`signoff run signoff/sensorcyclicadc.toml`.

## Sign-off

The project needs the `signoff` tool, which is installed on the machine and not part of
this repository. It runs every bench at the corners of the specification and judges each
figure. Only its last line reading SIGNOFF PASS is signed off. Any other verdict
(OPEN, PARTIAL, FAIL, ERROR) is not, and while signoff/pending holds a row, the verdict
can be OPEN at best. CI prints signoff/pending after the run. The specification's limits
are in signoff/sensorcyclicadc.limits.toml, an unchanged copy of the locked file, and
signoff/sensorcyclicadc.toml adds the cells, the benches, the project's own rows and the
planted faults.

## Benches

| Bench | Holds | Prints |
|---|---|---|
| ota_ac | OTA, CMFB, bias, amplify-phase caps and switches | loop_gain_db, phase_margin_deg |
| ota_unity_ac | the same in the hold and the track configuration | phase_margin_deg for each |
| cmfb_ac | common-mode loop through the SC CMFB | phase_margin_deg after a sign check |
| cmfb_force | start from outputs forced near 0 V and near VDD | cm_error_mv |
| mdac_settle | whole core, one hold and one amplify slot from PWL phases | settle_error_mv, gain_static, gain_160ns |
| comparator | both comparators and the ladder | threshold_error_mv |
| sampler | input bootstraps and set A, 64 conversions of a sine | sfdr_db (Python FFT), oxide_margin_mv |
| ron_sweep | one bootstrapped residue switch, 0.3 to 0.9 V | ron_max_kohm |
| startup | whole converter from a supply ramp | ota_current_error_pct, cm_error_mv, boot_error_pct |
| converter | whole converter with the sequencer in d_cosim | code_error_lsb, power_uw |
| converter_mux | the same with a multiplexer step after track falls | code_error_lsb |

Python measurements live in the package adcmeasure (codes, spectra, settling, and the
post steps that read what a deck wrote). Their tests are in tests/.

@@TIMES@@

## Repository

| Path | Content |
|---|---|
| circuits/ | one block a file, hand-written SPICE; adc_core.sp is the top netlist |
| rtl/ | sequencer.sv and its d_cosim wrapper |
| benches/ | ngspice decks |
| adcmeasure/ | Python measurements |
| signoff/ | configuration, locked limits, pending list |
| tests/ | Python tests, the sequencer testbench, planted faults (tests/faults) |
| doc/ | design notes, block pages, design review, design failures (doc/notes) |
