# Sequencer flow

The sequencer (rtl/sequencer.sv) is built as a standard-cell block with the stock OpenROAD flow (ORFS) of the kit, platform ihp-sg13g2. `make flow` runs flow/run.sh, which rebuilds it from scratch in build/flow/, times the final layout at the slow and fast corners, estimates its power at the typical corner and prints five figures as `name = number`. signoff runs the same script as the command bench `flow`, and the rows flow_routing, flow_setup_slack and flow_hold_slack judge it at tt. The script exits non-zero and prints no figure when a step fails or a report can't be read.

## How it runs

ORFS reads the SystemVerilog with read_slang and takes the design through synthesis, floorplan, placement, clock tree, global and detailed routing, fill and the final GDS. The settings are in flow/config.mk, and the ones that differ from the stock flow are:

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | repair sees both corners, not only the typical one |
| CORE_UTILIZATION, PLACE_DENSITY | 55%, 0.70 | the router ends with no violations at this density |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the tree too |
| CTS_BUF_LIST | sg13g2_buf_2, sg13g2_buf_4 | the stock choice of buf_16 at the sinks cost about 40 uW more clock power |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | timing is repaired after the SDC is read again on the built tree |
| PRE_GLOBAL_ROUTE_TCL | flow/pre_grt.tcl | puts the derates back for the repair after global routing |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.15 ns, 0.2 ns | margin between the flow's estimate and the extracted layout |
| MAKE_TRACKS, FASTROUTE_TCL | 0.48 um by 0.42 um, adjustment 0.3 | tracks on the cells' grid on Metal1 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells have Metal1 in the body and fill goes in after routing |

Two details are easy to miss. First, the port budgets count from the mean clock arrival at the registers (`at_mean_arrival` from signoff's SDC procedures in /opt/signoff/sdc.tcl), which only means something once the tree exists, so the SDC is sourced again in POST_CTS_TCL before repair_timing. Second, OpenSTA's write_sdc drops set_timing_derate, so every stage after placement would repair without the derate. flow/pre_grt.tcl replays the derate lines of flow/sequencer.sdc before global routing, which is where the last repair happens.

The flow uses two threads and no random seeds. Two runs of the same configuration gave the same figures.

## Constraints

The sequencer changes phases on both clock edges, so every path is timed against the next edge of either kind. At 25 MHz that is a 20 ns half-clock, and the slow speed (3.125 MHz) is far easier, so only 25 MHz is constrained.

| Constraint | Value | Reason |
|---|---|---|
| clk period | 40 ns | 25 MHz |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold | jitter and margin |
| comp_hi, comp_lo input delay | 12 ns max, 1 ns min, from both edges | decision ready 10 ns after the strobe edge, plus 2 ns margin |
| output delay (all outputs) | 15 ns max, 0 min, from both edges | every phase settles within 5 ns of the edge that launched it |
| rst_n, slow | max delay 10 ns, no hold check | asynchronous, each enters a two-flop synchroniser |
| input drivers | sg13g2_buf_4 | |
| output load | 10 fF | a phase driver input and its wire |
| derate | 0.95 early, 1.05 late, cells and nets | |
| max fanout | 8 | Liberty limit |

The comparator outputs come from StrongARM latches that are strobed by the sequencer's own phases. A decision is ready within 10 ns of the strobe edge and the sequencer registers it one half-clock (20 ns) after that edge, so it arrives about 10 ns after a clock edge and must be captured at the next one, rising or falling. We give it 12 ns to leave some margin for the phase driver. The earliest change is the phase driver plus the latch, taken as 1 ns for hold.

rst_n is asserted asynchronously and released through rst_pipe, and slow is sampled by slow_pipe. Neither has a setup or hold relation with clk, so each gets a set_max_delay bound (with -ignore_clock_latency) and a hold false path. The internal reset rst_ok comes from a flop and is timed normally, with recovery and removal checks.

## Timing and power from the final layout

The figures do not come from the ORFS reports. flow/report.tcl opens 6_final.odb in a fresh OpenROAD session for each corner, with only that corner's Liberty loaded, so no clock latency mixes the two corners. Each session extracts the layout with OpenRCX and the kit's IHP_rcx_patterns.rules, with via resistances from the technology LEF (the flow's setRC.tcl leaves smaller values in the database). The rules are nominal, so the capacitance is scaled by 1.12 at the slow corner and 0.88 at the fast corner. The SDC is then read with the tree built, and the worst setup and hold slack (recovery and removal included) are taken.

| Corner | Liberty | Capacitance |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | x 1.12 |
| fast | sg13g2_stdcell_fast_1p32V_m40C | x 0.88 |
| typical (power only) | sg13g2_stdcell_typ_1p20V_25C | x 1.0 |

flow/figures.py takes the worst slack over slow and fast, and the count of violations after detailed routing from the route stage's metrics (detailedroute__route__drc_errors in 5_2_route.json).

## Results

These are from `signoff sim signoff/sensorcyclicadc.toml flow --corner tt --samples 0` at commit ea907ec, which met the three rows. The run took 4 min 2 s on two threads.

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_ns | 3.513 | >= 0 |
| hold_slack_ns | 0.140 | >= 0 |
| area_um2 | 14390 | |
| power_uw | 160.1 | |

The worst setup path is an output (dout[1]) at the slow corner, against its 5 ns budget. The worst hold path is a dout register's own enable loop at the fast corner. The flow inserted 37 hold buffers after the clock tree, and the repair after global routing found nothing left.

## Area and power

area_um2 is the placed standard-cell area, which counts every cell except fill (1102 cells including the clock tree and repair buffers). The core area at 55% utilisation is 24251 um2. The die is 191.8 um square (36784 um2), because the kit's power ring needs a 17.5 um margin on every side.

power_uw is OpenSTA's estimate at the typical corner (1.2 V, 25 C) with a 25 MHz clock. The activity is taken from a VCD of the RTL testbench (tests/sequencer/sequencer_tb.sv with flow/power_dump.sv), starting at the first valid and covering seven conversions at 25 MHz. The VCD names the ports and the register outputs whose nets keep their RTL names (39 pins), and OpenSTA propagates activity to the rest. The estimate hardly depends on it, because nearly all the power is clocked:

| Group | Power (uW) |
|---|---|
| flops (83, mostly clock-pin internal power) | 108.3 |
| clock tree | 50.0 |
| combinational logic | 1.7 |
| total | 160.1 |

This is about five times the 30 uW that the power budget assumed for the sequencer, so the budget's figure should be replaced by this one. Most of it is the clock pin of 83 flops toggling on both edges at 25 MHz. Fewer flops (the phase registers are a fixed cost, the decision and counter registers are not) or a gated clock for the decision registers would be the ways to lower it.

## Not done

The stock `make lvs` fails as installed and was not used, and no DRC or LVS of the GDS was run here. The router reported no antenna violations, but the GDS was not checked for them separately. There is no gate-level simulation of the final netlist, so the power activity comes from the RTL, and equivalence of the netlist with the RTL was not checked.
