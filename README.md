# sensorcyclicadc

sensorcyclicadc is a 10-bit cyclic ADC hard macro on IHP SG13G2 (sg13_lv devices,
1.2 V) for the sensor hub of a wearable. It converts a 1.2 V p-p differential input at
0.6 V common mode at 250 kS/s from a 25 MHz clock, or at 31.25 kS/s from 3.125 MHz with
the OTA bias divided by 4 (pin slow). One 1.5-bit MDAC stage with two capacitor sets
recirculates the residue through ten redundant decisions. Every switch that passes the
input or the residue is an NMOS whose gate is bootstrapped to about 0.92 VDD above its source, so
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

All figures below come from one run: the whole CI run of commit 3a62d5d on two cores
(`taskset -c 0,1 bash .ci/run`, clean clone, ../shared beside it, CI=true, an empty
HOME). It ended SIGNOFF PASS for all four configurations in 95.1 minutes, with every
converter deck finished and none stopped. In the models configuration every bench that
holds the OTA, the CMFB or the capacitor array simulates them from their extracted
layouts (Magic, capacitance only), and the other blocks (bootstraps, switches,
comparators, ladder, bias, phase driver) from the schematic with junction areas and
estimated wire loads. That is what "extracted core" means in the Source column. The
analog configurations simulate their one drawn block extracted and the blocks around it
as schematics. Worst is the worst value over every corner, speed, input and mismatch
sample that the row runs. "model" in the Source column means the real-number model with
this corner's parameters from transistor runs on the extracted core (doc/model.md),
"RTL" the sequencer in Icarus and "flow" its OpenROAD layout. The commits after 3a62d5d
change documents only, and the comparator bench, whose residue levels now arrive through
a 1 ns RC; a `signoff sim` run of that bench gave the same thresholds in all 30 samples.
doc/datasheet.md gives the figures as a chip integrator reads them, with min, typical and
max over the corners, from an older run.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| OTA loop gain at the MDAC feedback factor | at least 60 dB | 63.9 dB | ss_hot, fast | extracted core | met |
| OTA phase margin at the MDAC feedback factor | at least 55 deg | 71.3 deg | ff_hot, slow | extracted core | met |
| the same, OTA alone extracted (signoff/ota.toml) | at least 55 deg | 72.3 deg | ff_hot, slow | extracted OTA | met |
| OTA phase margin in hold and track | at least 55 deg | 58.4 deg | ff_hot, slow | extracted core | met |
| CMFB loop phase margin | at least 45 deg | 97.3 deg | ff_hot, fast | extracted core | met |
| the same, CMFB alone extracted (signoff/cmfb.toml) | at least 45 deg | 100.0 deg | ff_hot, fast | extracted CMFB | met |
| residue settling error in 160 ns | at most 0.6 mV | 0.029 mV | ss_hot | extracted core | met |
| the same, array alone extracted (signoff/mdac_caps.toml) | at most 0.6 mV | 0.036 mV | ss_hot | extracted array | met |
| comparator threshold error, 30 mismatch samples | at most 75 mV | 47.3 mV | ss_cold, sample 26 | schematic | met |
| sampler SFDR, full-scale sine at 121 kHz | at least 62 dB | 77.2 dB | ss_cold | schematic | met |
| code error, seven DC inputs, 250 kS/s, tt | within 2 LSB | 1 LSB | tt, inputs = 1 | extracted core | met |
| code error, seven DC inputs, 250 kS/s, every corner | within 4 LSB | 1 LSB | tt, inputs = 1 | extracted core | met |
| code error, two DC inputs, 31.25 kS/s, tt | within 2 LSB | 1 LSB | tt, inputs = 4 | extracted core | met |
| code error, two DC inputs, 31.25 kS/s, every corner | within 4 LSB | 1 LSB | tt, inputs = 4 | extracted core | met |
| code error, 1.08 V, 3 mismatch samples (stretch) | within 4 LSB | 5 LSB | tt, sample 2 | extracted core | missed, listed |
| supply power at 250 kS/s | at most 600 uW | 125.2 uW | tt, inputs = 1 | extracted core | met |
| supply power at 31.25 kS/s | at most 150 uW | 46.3 uW | tt, inputs = 4 | extracted core | met |
| OTA current at the end of the power-up wait | at most 5 % | 0.029 % | ss_cold | extracted core | met |
| output common mode at the end of the wait | at most 20 mV | 1.82 mV | ff_hot | extracted core | met |
| boost capacitor voltage at the end of the wait | at most 5 % | 0.0094 % | ss_cold | extracted core | met |
| model SNDR at 250 kS/s, noise estimated at 85 C | at least 50 dB | 55.73 dB | ff_hot | model | met |
| model SNDR at 31.25 kS/s, noise estimated at 85 C | at least 50 dB | 55.71 dB | ff_hot | model | met |
| model SNDR at both speeds (stretch) | at least 56 dB | 55.71 dB | ff_hot, slow | model | missed, listed |
| model DNL, largest magnitude (stretch) | at most 0.8 LSB | 0.292 LSB | ss_cold | model | met |
| interstage gain and residue span at +-0.5 V, model against extracted transistors | at most 0.1 % | 0.0217 % | ss_hot | model | met |
| sequencer testbench against the model, failed checks | 0 | 0 | | RTL | met |
| outputs unknown after reset | 0 | 0 | | RTL | met |
| violations after detailed routing | 0 | 0 | | flow | met |
| setup slack, slow and fast corners, 5 % derate | at least 0 ns | 3.52 ns | slow corner | flow | met |
| hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.15 ns | fast corner | flow | met |
| common mode 2 us after a forced start, both speeds (project) | at most 20 mV | 8.6 mV | ss_cold, fast | extracted core | met |
| OTA first-stage common-mode loop margin, from its least damped closed-loop pole (project) | at least 45 deg | 63.0 deg | ss_cold, fast | extracted core | met |
| CMFB start-up loop margin (project) | at least 45 deg | 49.1 deg | ff_hot, slow | extracted core | met |
| residue switch on-resistance, 0.3 to 0.9 V (project) | at most 7 kOhm | 2.97 kOhm | ss_cold | schematic | met |
| gate-oxide margin below VDD + 0.1 V, whole conversion (project) | at least 0 mV | 36.3 mV | ss_cold, inputs = 1 | extracted core | met |
| comparator thresholds inside the core (project) | at most 25 mV | 19.99 mV | ff_hot | extracted core | met |
| common mode at the end of the first conversion (project) | at most 20 mV | 15.5 mV | ff_hot, inputs = 2 | extracted core | met |
| the same, 1.08 V, 3 mismatch samples (project) | at most 20 mV | 11.8 mV | tt, inputs = 3, sample 3 | extracted core | met |
| code error with a multiplexer step after track (project) | within 4 LSB | 1 LSB | ff_hot, inputs = 4 | extracted core | met |
| code error of a sequence with over-range inputs and a reset, tt (project) | within 2 LSB | 0 LSB | tt | extracted core | met |
| the same, every corner (project) | within 4 LSB | 0 LSB | every corner | extracted core | met |
| code error of twelve conversions of a full-scale sine, tt (project) | within 2 LSB | 1.14 LSB | tt | extracted core | met |
| interstage gain (Cs + Cf)/Cf against 2, each set and side (project) | within 0.1 % | 0.032 % | ff_hot | extracted array | met |

Power counts every bench source (supply, both references, the bias current and both
inputs) over each judged conversion. The sequencer's own power is not in it, since it
runs as XSPICE digital models. The flow puts it at 160.1 uW at 25 MHz (typical corner, from a VCD of
the RTL testbench), almost all of it clocked, which brings the macro to 285 uW at
250 kS/s. That is five times the 30 uW that the plan assumed, and it is dominated by 83
flops that see both clock edges and their clock tree.

### Design aims

Extraction and the crossings take margin, so the OTA was resized for more than the
specification asks. Loop gain of at least 63 dB is reached (63.9 dB at worst).
Phase margins of at least 60 degrees are reached in the amplify configuration
(71.3 degrees) but not in the hold configuration at ff_hot and the slow speed, which
has 58.4 degrees, 1.6 degrees short of the aim and 3.4 degrees above the
specification's 55. Residue settling of at most 0.3 mV is reached (0.036 mV at worst on
the extracted array in signoff/mdac_caps.toml). The thinnest rows are the CMFB start-up loop
(49.1 degrees at ff_hot, slow, against 45), the output common mode at the end of the
first conversion (15.5 mV at ff_hot against 20) and the in-core comparator threshold
(19.99 mV at ff_hot against 25). Under mismatch the common mode also has little margin:
the three samples give 11.8 mV, but the same three seeds drawn on a netlist whose OTA
fingers are merged into one device each gave 21.0 mV in one sample
(doc/notes/common-mode-mismatch-margin.md).
The slow-speed code error at ff_hot, -4 LSB in the last build, came from set A's
summing plates floating at the hold start: they were pulled below ground, where the off
summing-plate switches leak at 85 C, more on the high side of the input, so the loss
was a gain error at the top of the range (doc/notes/hold-start-summing-leak.md). The
hold now starts with the summing plates on the summing node, and ff_hot reads 1010 at
499.25 LSB (-1 LSB) at both speeds.

### Drawn blocks

| Block | Script | Area | Wiring | DRC, LVS | Row on the extracted block |
|---|---|---|---|---|---|
| OTA | layout/ota.tcl | 9837 um2 | 480 fF | 0 errors, match | phase margin at the MDAC feedback factor, 72.3 deg at worst (at least 55) |
| CMFB | layout/cmfb.tcl | 1640 um2 | 157 fF | 0 errors, match | common-mode loop margin, 100.0 deg at worst (at least 45) |
| Cs/Cf array | layout/mdac_caps.tcl | 4445 um2 | 142 fF | 0 errors, match | residue settling, 0.036 mV at worst (at most 0.6) |

Areas and wiring capacitance are signoff's figures from the same run. The OTA's input
pair and first-stage loads, and every other pair, are interleaved ABBA with dummies at
the ends. The 16 Cs and Cf units of both sets and sides stand in one common-centroid
array with a ring of 20 dummy units, their summing plates strapped on TopMetal1 and
TopMetal2 away from the signal plates. The pictures are made by
`$PYTHON_EXE doc/plots/plot_layout.py build/layout/NAME.gds NAME OUTPUT.png TITLE`.

![OTA layout](doc/plots/ota_layout.png)
![CMFB layout](doc/plots/cmfb_layout.png)
![Capacitor array layout](doc/plots/mdac_caps_layout.png)

### Crossings and mismatch

Each block's shortest bench was run once outside CI at five crossings of the ranges
(slow and cold with fast passives, fast and hot at 1.08 V, fast and cold at 1.32 V,
slow and hot at 1.32 V, fast and hot at 1.32 V with slow passives). All 60 figures meet
the specification's limits. doc/crossings.md lists them with the run (its local changes
were to the README and documents only). doc/mismatch.md takes the mismatch row apart:
the error under mismatch is an offset of the OTA's input stage, up to +4 LSB untrimmed,
on top of a systematic gain error of 1 to 2 LSB over the full scale.

![Sampler spectrum at ss_cold](doc/plots/sampler_spectrum_ss_cold.png)

The sampler's 64 held samples at ss_cold from the same run (schematic), made by
`PYTHONPATH=. python3 doc/plots/plot_spectrum.py RUN_FOLDER OUTPUT.png TITLE` from the run
folder build/signoff/sensorcyclicadc/spec/sampler/ss_cold. It needs matplotlib, which
CI does not install. The third harmonic, folded to bin 29, is the largest spur.

## Getting started

On a fresh machine of this project's kind, from the repository root:

```
make convert            # one input sequence (INPUTS=2 by default) through the transistor converter at tt
make crossings          # each block's shortest bench at the crossings of the ranges, into doc/crossings.md
make sequencer-model    # the sequencer testbench against the model, ideal and with typed-in parameters
make flow               # the sequencer through the OpenROAD flow, with slack, area and power
make model-dc           # the model's codes for the converter rows' DC inputs, from a model run's parameters
bash .ci/run            # what CI runs: Python tests, the sequencer testbench and signoff, whole
```

`make convert` installs numpy and pytest if they are missing, builds the sequencer's
gate netlist for the converter benches (Yosys) and the three layouts, and prints every
judged code and its error. `make convert INPUTS=1 CORNER=ss_cold` picks another
sequence or corner. `.ci/run` installs what it
needs (make from Debian, numpy and pytest from PyPI into build/venv) and then calls
`make test`, which is the test command: `pytest`, the Icarus testbench of the sequencer,
the layouts (`make layout`, Magic), and `signoff run` on every configuration in signoff/.

## Sign-off

The project needs the `signoff` tool, which is installed on the machine and not part of
this repository. It runs every bench at the corners of the specification and judges each
figure. Only its last line reading SIGNOFF PASS is signed off. Any other verdict
(OPEN, PARTIAL, FAIL, ERROR) is not, and while signoff/pending holds a row, the verdict
can be OPEN at best. CI prints signoff/pending after the run.

| Configuration | Kind | Holds |
|---|---|---|
| signoff/sensorcyclicadc.toml | models | every row of the specification, on the whole core, with the OTA, the CMFB and the capacitor array from their extracted layouts and the other blocks from the schematic, the model, the sequencer's testbench and its flow, plus the project's own rows and three planted faults |
| signoff/ota.toml | analog | the OTA's layout: DRC, LVS, and the phase-margin row on the extracted OTA |
| signoff/cmfb.toml | analog | the CMFB's layout: DRC, LVS, and the common-mode margin on the extracted CMFB |
| signoff/mdac_caps.toml | analog | the capacitor array's layout: DRC, LVS, residue settling on the extracted array, and the planted layout fault |

Each includes an unchanged copy of its locked limits file (signoff/NAME.limits.toml). In
the analog configurations only the drawn block is listed, so the blocks around it come
in as schematics through the bench's own `.include` lines.

## Benches

| Bench | Holds | Prints |
|---|---|---|
| ota_ac | OTA, CMFB, bias, amplify-phase caps and switches | loop_gain_db, phase_margin_deg |
| ota_unity_ac | the same in the hold and the track configuration | phase_margin_deg for each |
| ota_cm_ac | the amplify configuration of ota_ac with the MDAC loop closed, both references driven in common mode | phase_margin_deg from the least damped closed-loop pole of four common-mode responses (Python post step) |
| cmfb_ac | common-mode loop through the SC CMFB | phase_margin_deg after a sign check |
| cmfb_init_ac | common-mode loop of the CMFB start-up amplifier in the power-up wait | phase_margin_deg after a sign check |
| cmfb_force | start from outputs forced near 0 V and near VDD, summing nodes on the IP's wait-state switches | cm_error_mv |
| mdac_settle | whole core, one hold and one amplify slot from PWL phases that follow the sequencer | settle_error_mv, gain_static, gain_160ns |
| comparator | both comparators and the ladder, ideal residue | threshold_error_mv |
| threshold_core | whole core, 26 track and hold cycles with held residues stepped around +-Vref/4 | threshold_error_mv (Python post step) |
| sampler | input bootstraps and set A, 64 conversions of a sine | sfdr_db (Python FFT) |
| mdac_gain | the capacitor array alone, each plate net on a 0 V source, one AC point | gain_error_pct of each set and side, (Cs + Cf)/Cf against 2 (Python post step) |
| ron_sweep | one bootstrapped residue switch, 0.3 to 0.9 V | ron_max_kohm |
| startup | whole converter from a supply ramp | ota_current_error_pct, cm_error_mv, boot_error_pct |
| converter | whole converter with the sequencer as XSPICE gates, DC inputs converted one after another from power-up (`inputs` 1 to 4), every code given with valid high read from a table of the digital outputs | code_error_lsb and power_uw of every conversion but the first, oxide_margin_mv from the second conversion on, cm_error_mv, wait_difference_mv |
| converter_mux | the same with a multiplexer step to the opposite full scale after track falls in every conversion | code_error_lsb |
| converter_sequence | +0.65 V, 0.25 LSB, -0.65 V and 0.25 LSB from power-up, then 300.25 LSB cut by a reset during slot 5 and two more conversions of it | code_error_lsb of every code given with valid high, an over-range one against 1023 or 0 |
| converter_sine | thirteen conversions of a continuous sine at 0.95 of full scale and 46.875 kHz | code_error_lsb of conversions 2 to 13 against the input at each sampling instant |
| model (command) | this corner's transistor runs for the model's parameters (doc/model_parameters.md), then the model in Icarus: a sine at each speed, a ramp, and set B's residues at +-0.5 V for the transistors' held inputs | sndr_fast_db, sndr_slow_db, dnl_lsb, gain_agreement_pct |
| sequencer (command, no corners) | rtl/sequencer.sv driving the model's phase-driven stage in Icarus, ideal and with typed-in parameters, at both speeds, with speed changes and resets | failures, reset_unknowns |
| flow (command, no corners) | rtl/sequencer.sv through the kit's stock OpenROAD flow, timed at the slow and fast corners | route_violations, setup_slack_ns, hold_slack_ns, area_um2, power_uw |

Python measurements live in the package adcmeasure (codes, spectra, settling,
linearity, the model's parameters and bench, and the post steps that read what a deck
wrote). Their tests are in tests/.

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project,
rebuilds and runs against the row that must catch it.

| Patch | Slip | Caught by |
|---|---|---|
| miller_cap_decimal.patch | the OTA's Miller capacitors drawn a decimal place too small, in the schematic and the layout | ota_phase_margin |
| mdac_caps_cf_unit_size.patch | set A's Cf units drawn 7.81 um wide instead of 8.11 um, in the schematic and the layout, so LVS still matches | mdac_gain_error (set A reads +1.93 % from the extracted array at tt, against 0.1 %) |
| mdac_caps_cf_net_swap.patch | the Cf and Cs nets swapped in one column of the array's layout | LVS in signoff/mdac_caps.toml |
| sequencer_slot10_decision.patch | the slot 10 decision index loses its wrap at the conversion length, so d10 is never latched | sequencer_bench |

## Run times

The 2-core CI run of 3a62d5d (`taskset -c 0,1 bash .ci/run`, clean clone, ../shared beside
it, empty HOME, nothing else pinned to those cores) took 95.1 minutes of wall time, within
the aim of 100, and 188.6 CPU-minutes (user and system time of the whole run). The runs of
the four configurations' reports add up to 187.6 CPU-minutes, 7.6 over the aim of 180, so
that aim is missed and listed in signoff/pending. The table is made by
`python3 -m adcmeasure.runtimes build/signoff` from that run's build folder: a run lasts
from its command file to its log's last write, one ngspice thread a run, and each bench's
`minutes` is the time-out of one run. Diagnostic runs outside CI shared the machine's other
six cores during part of it.

| Configuration | Bench | Runs | Each | CPU minutes |
|---|---|---|---|---|
| sensorcyclicadc | converter | 15 | 232 to 394 s | 76.0 |
| sensorcyclicadc | converter_sequence | 4 | 406 to 441 s | 28.3 |
| sensorcyclicadc | model | 4 | 234 to 238 s | 15.8 |
| sensorcyclicadc | converter_sine | 1 | 826 s | 13.8 |
| sensorcyclicadc | threshold_core | 4 | 169 to 186 s | 11.9 |
| sensorcyclicadc | comparator | 30 | 14 to 25 s | 8.7 |
| sensorcyclicadc | startup | 4 | 83 to 107 s | 6.2 |
| sensorcyclicadc | flow | 1 | 344 s | 5.7 |
| sensorcyclicadc | converter_mux | 1 | 210 s | 3.5 |
| sensorcyclicadc | sampler | 2 | 102 to 103 s | 3.4 |
| sensorcyclicadc | mdac_settle | 4 | 43 to 57 s | 3.3 |
| mdac_caps | mdac_settle | 4 | 39 to 44 s | 2.8 |
| sensorcyclicadc | cmfb_force | 8 | 14 to 19 s | 2.3 |
| sensorcyclicadc | cmfb_ac | 8 | 4 to 8 s | 0.8 |
| sensorcyclicadc | ota_unity_ac | 8 | 4 to 9 s | 0.8 |
| cmfb | cmfb_ac | 8 | 4 to 9 s | 0.8 |
| sensorcyclicadc | fault sequencer_slot10_decision | 1 | 41 s | 0.7 |
| sensorcyclicadc | fault miller_cap_decimal | 1 | 37 s | 0.6 |
| ota | ota_ac | 8 | 2 to 6 s | 0.5 |
| sensorcyclicadc | cmfb_init_ac | 8 | 4 to 4 s | 0.5 |
| sensorcyclicadc | ota_cm_ac | 8 | 2 to 3 s | 0.4 |
| sensorcyclicadc | ota_ac | 8 | 2 to 3 s | 0.3 |
| sensorcyclicadc | sequencer | 1 | 16 s | 0.3 |
| sensorcyclicadc | ron_sweep | 1 | 3 s | 0.1 |
| sensorcyclicadc | fault mdac_caps_cf_unit_size | 1 | 2 s | 0.0 |
| sensorcyclicadc | mdac_gain | 4 | 0 to 0 s | 0.0 |
| mdac_caps | fault mdac_caps_cf_net_swap | 1 | 0 s | 0.0 |
| all | | | | 187.6 |

Against the 2-core run of 4340b7b (226.1 CPU-minutes, 114.1 minutes), the converter decks
run with KLU (doc/notes, the converter's solver settings), the comparator bisects in one
transient at the converter decks' setting, and the MDAC runs of the model bench, mdac_settle
and threshold_core take 4 ns step bounds (doc/notes, the cheaper block benches and the
cheaper model bench). Looser solver settings of the converter decks all let a comparator
latch node jump more than 0.3 V in one step again and were not taken. The converter decks'
Newton iterations split by block in doc/notes/converter-time-by-block.md: the comparators'
decisions cost a fifth, the bootstraps a sixth, and the clock and sequencer alone a quarter.

The converter decks cost most. Their solver setting (chgtol=3e-16 and reltol=2e-4, the cure
of the stops at a comparator decision) takes about 25 to 30 % more time points than the
setting that stopped (doc/notes, the converter's solver settings). Signoff starts the runs
in the order of the rows, so the project's longest rows (sine, then sequence) come first
among the project's rows.

## Repository

| Path | Content |
|---|---|
| circuits/ | one block a file, hand-written SPICE; adc_core.sp is the top netlist |
| layout/ | Magic Tcl scripts of the drawn blocks (OTA, CMFB, capacitor array) |
| rtl/ | sequencer.sv, and the Yosys script and converter that make its XSPICE gate netlist for the converter benches |
| model/ | the real-number model (adc_model.sv), its phase-driven stage for the sequencer testbench, its conversion testbench and the script of its transistor runs |
| flow/ | the OpenROAD flow script of the sequencer, its configuration and constraints |
| benches/ | ngspice decks |
| adcmeasure/ | Python measurements |
| signoff/ | configurations, locked limits, pending list |
| crossings/ | the configuration and report script of the crossing runs (outside CI) |
| tests/ | Python tests and their cases, the sequencer testbenches, planted faults (tests/faults) |
| doc/ | design notes, block pages, design review, crossings, mismatch, design failures (doc/notes), plots |
