# Sequencer testbench

The sequencer (rtl/sequencer.sv) is tested in Icarus against a real-number stage. The stage (`stage_model` in model/stage.sv) takes every phase output of the sequencer as the transistor core does and answers on comp_hi and comp_lo, so the sequencer runs whole conversions in closed loop. The arithmetic of the stage all comes from the adc_model package in model/adc_model.sv. The testbench (tests/sequencer/sequencer_model_tb.sv) watches the sequencer's outputs and the stage's record of each conversion, and counts what it finds wrong in `failures` and `reset_unknowns`. The locked rows sequencer_bench and sequencer_reset require both to be 0.

## Stage model

The stage reads the phases like this:

| Event | Stage action |
|---|---|
| a_ref falls with a_in high | set A holds vin, and a new conversion record starts |
| a_ref falls with a_in low | set A holds the present residue |
| b_ref falls | set B holds the present residue |
| a_sum closes with a_res_s and a_res_f, no DAC level | flip-around hold, `hold(vin, slow)` after an input sample, the held residue otherwise |
| a_sum or b_sum closes with a DAC level | amplify, `residue(v, d, slow)` |
| rising edge of strobe_odd or strobe_even | `decide(v)` on the residue, held on comp_hi and comp_lo 1 ns later |

The DAC level comes from the four switches of the set. Both halves on vrefp give d = +1, both on vrefn give d = -1 and one each gives d = 0. With all four switches open the set has no DAC level. Otherwise each half must have exactly one switch closed, and a set on the summing node that breaks this is counted as a model error, which adds to `failures`. Every other closed loop (track, the power-up wait) puts the output at vcm, which is 0 V differential. The speed passed to the package is bias_slow.

The phases of one clock edge change in the nonblocking region, so the stage looks at the loop 1 ps after any of them moves and works out one residue for each new loop state. A comparator decides on the residue as it stood at the strobe edge. comp_lo is high when the residue is above the low threshold and comp_hi when it is above the high threshold.

After ten decisions the stage offers its own code, `code_of_sum()` of the sum of d_i 2^(10-i), together with the vin and bias_slow of that conversion. A reset drops the conversion in progress from the record.

## What the testbench checks

The clock is 25 MHz while the slow pin is low and 3.125 MHz while it is high, and it changes with the pin. Each speed gets 271 inputs from -0.6 V to +0.6 V (differential): 240 uniform from a fixed seed, both ends of the range and 0.5999 V inside them, 0 V, both sides (0.01 LSB away) of eleven code edges, from the one between codes 0 and 1 to the one between codes 1022 and 1023, and both sides of each comparator threshold at +-0.15 V. A new input is applied after each sampling of set A.

| Check | Rule |
|---|---|
| code | every code with valid high equals the stage's own code |
| ideal transfer | with no parameter file, every such code also equals floor(vin/LSB + 0.25) + 512 clamped to 0..1023, with LSB = 1.2 V / 1024 |
| spread | with a parameter file, every such code is within 8 LSB of the ideal transfer |
| valid | valid rises on the second rising edge after the last strobe of a conversion and stays high for exactly one clock |
| switch pairs | never both closed: a_in with a_res_s, a_res_f or a DAC switch of set A, a_res_s with a DAC switch of set A, b_res_s with one of set B, a_ref with a_sum, b_ref with b_sum, the p and n switch of each DAC half, a_sum with b_sum, cm_p1 with cm_p2 |
| strobe spacing | no edge of a_res_s, a_res_f or b_res_s on the same clock edge as an edge of strobe_odd or strobe_even |
| speed change | bias_slow changes only at a conversion boundary (22 clock edges before track rises), the conversion after each change ends with valid low, and later codes are checked as above |
| power-up wait | track first rises exactly 46 rising edges after rst_n is released between edges (2 in the synchroniser, 32 of wait, the boundary and the eleven of the start of track) |
| reset | under reset a_ref, b_sum and cm_init are high, valid is low and every bootstrapped switch is open |
| unknowns | every phase, dout, valid, bias_slow and cm_init is known 1 ps after every clock edge and every edge of rst_n, from time 0 on |

Reset and the wait pin the summing node on vrefn through set B and hand the loop from set A to set B, so b_ref with b_sum and a_sum with b_sum are allowed from the assertion of rst_n until track first rises.

The sequence is as follows. rst_n is driven low at time 0 and released at 301 ns, and the fast inputs follow. The slow pin is then raised in the middle of a conversion and the slow inputs are converted. A reset is asserted in slot 4 of a slow conversion, and because bias_slow restarts low the first conversion after it is a speed change too. The slow pin is then lowered 1 ps after a boundary edge, and a last reset is asserted in a fast conversion. Each step converts a few more random inputs to show that the codes after it are right.

A run with no parameter file uses the package's ideal defaults. A second run loads tests/cases/model_params_tt.txt. Its figures are typed-in test values, chosen to look like a typical corner, and are not the output of any transistor run. The file holds only `name = value` lines because that is all the loader reads.

The file is read by `adc_model::load`, the loader that the model bench uses too. A missing file, an unreadable line or a missing parameter stops the run.

## Running it

`benches/sequencer.sh` compiles with `iverilog -g2012` into $SIGNOFF_DIR (build/sequencer when run through `make sequencer-model`), runs both cases with `vvp -n` there, and prints the sums of `failures` and `reset_unknowns` over the two runs with the code counts of each. It fails when a run stops or does not print one line of each figure. Signoff runs it as the command bench `sequencer`:

    signoff sim signoff/sensorcyclicadc.toml sequencer --corner tt --samples 0

The planted fault tests/faults/sequencer_slot10_decision.patch drops the wrap of the slot 10 decision index, so d10 stays at -1. In a patched copy the same command gave failures = 1247 with reset_unknowns = 0.

## Results

The command above at commit 4d8da4b gave these figures. At commit c1a0610, before the model had a gain for each capacitor set, it gave the same and took 17 s of wall time on one core.

| Figure | Ideal model | Typical file |
|---|---|---|
| codes checked at 25 MHz | 284 | 284 |
| codes checked at 3.125 MHz | 284 | 284 |
| codes checked against the ideal transfer | 568 | 0 |
| largest distance from the ideal transfer (LSB) | 0 | 3 |
| speed changes, each followed by a conversion with valid low | 3 | 3 |
| failures | 0 | 0 |
| reset_unknowns | 0 | 0 |

## Not checked

- Settling in time. The stage gives its settled residue 1 ps after the loop closes, so a sampling or strobe moved earlier inside its slot would not change a code.
- A conversion that runs on the new clock before bias_slow changes. When the pin and the clock go from slow to fast together, the rest of the conversion in flight runs at 25 MHz with the OTA bias still divided by 4 and ends with valid high. A change in the last two clocks of a conversion misses the next boundary, so the conversion after it is affected as well. The model has no clock in its settling, so these codes are right here, but the transistor core is not expected to settle at that speed. In the testbench the pin is lowered just after a boundary, so one whole conversion runs this way.
- A power-on with rst_n held low by its declaration and no edge. The async reset then takes effect only at the first clock edge in Icarus, which is why the testbench drives rst_n low from an initial block at time 0.
- The phases of the power-up wait beyond the two pairs above, and the CMFB refresh timing against the sampling instants. The short testbench tests/sequencer/sequencer_tb.sv (`make sequencer-test`) checks those with an ideal residue.
- Comparator metastability and a residue within noise of a threshold.
