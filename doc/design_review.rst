Design review
=============

Each case below is a failing case found in the plan before circuit design (rows 1 to 13)
or in a second reading of the plan against the specification (row 14), and the review of
the first transistor build below, and the review of the drawn core, the model and the
datasheet (rows 24 to 32, row 27 being the converter rows' own sequences), in our words,
with what was done about it and what shows it now. Severity S is serious, M minor. The
tests named here run in CI unless the row says otherwise: the signoff benches (schematic
blocks, and the OTA, CMFB and capacitor array from their extracted layouts), the Icarus
testbench and the Python tests.

.. list-table::
   :header-rows: 1
   :widths: 4 38 4 30 24

   * - #
     - Failing case
     - Sev
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - A CMFB acting on the first-stage NMOS loads, with an NMOS second stage, closes
       a positive common-mode loop and latches the outputs to a rail.
     - S
     - The CMFB drives the second-stage PMOS sources (one inversion), and the first
       stage holds its own common mode with a local loop.
     - cmfb_ac checks the loop's sign at low frequency before it reports a margin.
       cmfb_force starts from outputs forced near 0 V and near VDD (project row
       cmfb_forced_start). startup from a supply ramp.
   * - 2
     - A residue transmission gate at 0.6 V is off at ss, 1.08 V, -20 C.
     - S
     - Every switch that passes the input or the residue is a bootstrapped NMOS, one
       bootstrap cell per source node and phase, and set B's Cf is wired to the output.
     - ron_sweep at ss_cold (project row residue_switch_ron, 7 kOhm at most).
       mdac_settle at every corner.
   * - 3
     - With the outputs shorted in track, the OTA has no differential loop and the hold
       starts saturated.
     - S
     - Set B stays on the summing node with its Cs on the output during track.
     - ota_unity_ac prints the track configuration's margin next to the hold's.
       converter_mismatch prints the converter's error under mismatch; its first
       conversion exposed the common mode lost after the power-up wait (doc/notes).
   * - 4
     - A slow pin applied straight to the bias cuts the OTA current inside an amplify
       phase while valid still fires.
     - S
     - The sequencer registers slow, applies bias_slow at a conversion boundary, reruns
       the CMFB init and holds valid low for that conversion.
     - Icarus testbench tests/sequencer: the pin raised inside a slot and lowered at a
       boundary, with bias_slow, cm_init and valid checked.
   * - 5
     - track fell while the input switches were still closed, so a multiplexer step
       could pull the floating summing plates below ground.
     - S
     - track falls one half-clock after the input switches open.
     - Icarus testbench: every fall of track is checked against the fall of a_in.
       converter_mux steps the input to the opposite full scale 1 ns after track falls,
       at ff_hot (project row converter_mux_step).
   * - 6
     - A gain row taken after 160 ns carries the settling error into the model
       comparison.
     - S
     - The static gain comes from a 1 us amplify, and settling is a term of its own.
     - mdac_settle prints gain_static and gain_160ns. The model bench takes the static
       gain of each set from a stretched amplify and settling as its own parameter
       (doc/model_parameters.md).
   * - 7
     - A fixed nulling resistor does not track 1/gm2 when the slow pin divides the bias.
     - S
     - The nulling resistors are triode NMOS biased from the switched mirror.
     - ota_ac and ota_unity_ac at slow = 1 at every corner (locked rows). The tracking is
       loose (doc/notes, nulling tracking), and ff_hot at slow = 1 has the least margin.
   * - 8
     - The CPU time of the converter runs exceeds a default time-out.
     - S
     - Decks let ngspice stride between phase edges, and every bench's minutes come from
       a measured run.
     - README, bench run times.
   * - 9
     - A DC input on a code edge of the ideal transfer uses half the error limit.
     - M
     - The inputs sit in the middle of their bins.
     - tests/test_codes.py tests 0.01 LSB either side of a code edge.
   * - 10
     - Plate names that contradict each other wire set B's summing plate to the output.
     - M
     - Plates are named summing plate (MIM PLUS) and signal plate everywhere.
     - circuits/mdac_caps.sp and circuits/mdac_switches.sp use sa, sb for summing
       plates and ca, cb, fa for signal plates.
   * - 11
     - Wrong budget figures for gain error and DNL.
     - M
     - Corrected in the plan.
     - The model bench's ramp gives DNL of 0.26 to 0.37 LSB and INL of 0.27 to 0.32 LSB
       over the corners (doc/model.md).
   * - 12
     - A CMFB refresh toggle within 20 ns of the input sampling instant.
     - M
     - Refresh toggles only at the boundaries of slots 3 to 10.
     - Icarus testbench asserts that no refresh edge falls within 20 ns of a summing
       plate opening.
   * - 13
     - The bootstrap's device rule is broken in the turn-off transient, and reset near a
       clock edge can leave the two edge domains out of step.
     - M
     - The rule covers gate oxide and steady state. Reset is asserted asynchronously
       and released through a synchroniser, and every phase comes from a flop.
     - sampler prints max_device_v and oxide_margin_mv (project row bootstrap_oxide).
       The Icarus testbench checks that each phase changes on one edge type only.
   * - 14
     - The rows that bind extracted transistors (OTA loop gain, phase margin, residue
       settling) are judged on the schematic while the configuration is of kind models,
       so routing capacitance or an LVS mismatch in the capacitor array would not stop a
       release.
     - S
     - The OTA, the CMFB and the capacitor array are drawn, and the configuration of
       kind models simulates their extracted netlists. Each also has a configuration
       of kind analog with its locked row, DRC and LVS.
     - signoff/ota.toml, signoff/cmfb.toml and signoff/mdac_caps.toml, run whole in CI.

Review of the first transistor build
------------------------------------

Each case below was found in a reading of the first transistor build and checked by
simulation or by reading the RTL and decks. The row numbers continue those above.

.. list-table::
   :header-rows: 1
   :widths: 4 38 4 30 24

   * - #
     - Failing case
     - Sev
     - Fix, or reason for none
     - Test or run that covers it
   * - 15
     - A residue switch opened on the same clock edge as the comparator strobe. Its
       bootstrap grounds the boost capacitor's bottom plate while the gate is still
       boosted, so the residue bus dipped 70 to 80 mV in common mode, and lost about
       4% of its difference, while the comparators integrated.
     - S
     - Every residue switch (a_res_s, a_res_f, b_res_s) now changes at least one
       half-clock away from either strobe edge. a_res_s and a_res_f moved to the rising
       edge and b_res_s to the falling one, so each still comes from a flop of one edge
       type. The bootstrap's release order is unchanged (see the note on the bootstrap
       turn-off), because isolating the boosted top plate before grounding the bottom
       one puts the full boosted voltage across one gate oxide.
     - Icarus testbench: no residue switch within a half-clock of a strobe edge. Project
       row comparator_threshold_core (threshold_core bench): both thresholds measured
       inside the core on held residues, with the real bootstraps and residue drive, at
       every corner. The isolated comparator bench keeps the locked mismatch row.
   * - 16
     - The converter read the first conversion, which at the slow speed is the
       invalid one after the speed change, so no row judged a conversion in steady
       state.
     - S
     - The converter decks write valid, track and the output bits on a grid of an
       eighth of a clock, and the post step reads a code only where valid is high. The
       locked rows now convert sequences from power-up and judge every conversion but
       the first, which at the slow speed gives no code at all.
     - converter rows as locked. tests/test_conversions.py: a conversion without its
       code, and a run with fewer codes than conversions, fail.
   * - 17
     - The OTA ran open loop through the power-up wait, so an offset railed one output,
       and the CMFB's own operating point was read by no bench.
     - S
     - After four clocks of the wait set A's Cs halves, charged at the d = 0 DAC levels
       with their summing plates on vrefn, close around the OTA. The outputs sit at vcm
       with no difference through the rest of the wait, and set B leaves vrefn while
       that loop still holds, so it enters track with a known charge.
     - Icarus testbench: the summing node is never pinned after the first clocks of the
       wait and some set closes the loop. Project rows common_mode_first_conversion
       (every corner) and common_mode_first_conversion_mismatch (1.08 V, three fixed-seed
       samples): output common mode at the end of the first conversion.
   * - 18
     - cmfb_force reached its figure through four 1 MOhm bench resistors that the IP does
       not have.
     - M
     - The bench starts from the wait state, with the summing nodes held on vrefn by set
       B's own summing-plate switches.
     - cmfb_forced_start, limit unchanged.
   * - 19
     - The oxide row covered the input bootstraps only, while a residue switch that
       closes onto a Cs plate left at a DAC level sees its boosted gate against that
       plate.
     - S
     - The converter deck takes the largest gate-to-terminal voltage of every device of
       all eight bootstrap cells, and of every bootstrapped pass device against its
       plate, over the second conversion and the turn-off that ends it.
     - bootstrap_oxide on the converter at every corner and input.
   * - 20
     - The OTA's first-stage common-mode loop and the CMFB start-up amplifier loop had
       no stability figure.
     - S
     - Loop-gain benches for both, with the loop's sign checked first.
     - Project rows ota_cm_phase_margin (ota_cm_ac) and cmfb_init_margin
       (cmfb_init_ac), both speeds, every corner.
   * - 21
     - The track configuration of ota_unity_ac pinned the summing nodes at 0.3 V where
       the converter shows 0.44 V.
     - M
     - The track configuration sets the summing nodes at the converter's level.
     - ota_unity_ac, track.
   * - 22
     - The AC benches set bootstrapped gates at 0.6 V + VDD, more than a cell gives, and
       the sampler's operating point converged only through ngspice's transient
       fallback.
     - M
     - Gate levels follow the cell's measured gate-source voltage, and the sampler
       starts from zero with its supplies ramped up (uic), so it needs no operating
       point.
     - ota_ac, ota_unity_ac, cmfb_ac, sampler.
   * - 23
     - A second conversion stopped at ff_hot with "timestep too small" a few ns after a
       clock edge.
     - S
     - The core's supply node had only device capacitance behind the bench's 1 Ohm
       source, so every strobe and driver edge drove a node of a few ps. adc_core now
       carries 10 pF of MIM decoupling (see the note on the supply node).
     - converter rows at every corner on the second conversion; threshold_core at every
       corner.
   * - 24
     - The hold started with set A's summing plates floating for a half-clock while
       its signal plates moved onto the output, and the slow speed at ff_hot read
       -4 LSB at 499.25 LSB.
     - S
     - The floating plate followed the step below ground, where the off summing-plate
       NMOS leak tens of nA at 85 C, and the leak grows with the step, so it was a gain
       loss at the top of the range (see the note on the summing node below ground at
       the hold start). Set B now leaves at 88, set A's summing plates join at 89, its
       Cf reaches the output at 90 and its Cs halves at 92.
     - Icarus testbench: no signal-plate switch closes while its set's summing plates
       float. converter_slow_corners at every corner.
   * - 25
     - A conversion after an over-range one remembered it (+6 and -6 LSB at tt).
     - S
     - Set B closed the OTA through track with the charge of a residue beyond the rails,
       so the summing nodes carried a difference into the hold (see the note on the
       track loop after an over-range input). Every track now starts as the power-up
       wait does: set A's Cs with the d = 0 charge close the OTA and set B samples the
       outputs at vcm before set A tracks the input from half-clock 21.
     - Project rows converter_sequence_typical and converter_sequence_corners.
   * - 26
     - After rst_n was pulsed during a conversion, the first valid code was 45 LSB off.
     - S
     - Set B's Cs kept the charge of the cut conversion through the wait. The track
       start above sets it, so the core restarts as at power-up and the first valid code
       comes on the 136th rising clock edge after rst_n rises with slow low at the 33rd
       edge, and 100 clocks later with slow high there (doc/datasheet.md).
     - converter_sequence: every code given with valid high after a reset in slot 5.
       Both Icarus testbenches keep their reset checks.
   * - 27
     - The converter rows judged one conversion a run after a power-up, so no
       judged conversion followed a different input.
     - S
     - The converter deck takes the locked sequences (inputs = 1 to 4) and judges
       every conversion but the first, and a continuous sine is converted at tt.
     - The locked converter rows. Project row converter_sine (12 conversions at tt).
   * - 28
     - The converter decks stopped with "timestep too small" a few ns after the first
       edge of a slot, even at reltol=1e-5 with a 0.25 ns bound, so any change could
       fail a CI run.
     - S
     - The cause was the co-simulated sequencer. d_cosim cannot take back a step, so
       when ngspice rejected a step that carried a sequencer event, Icarus had already
       run past it and d_cosim's recovery forced a step below ngspice's minimum (see the
       note on the converter stops). The converter benches now simulate the sequencer
       as XSPICE gates and flip-flops synthesised from rtl/sequencer.sv by Yosys, which
       ngspice restores on every backup. The stops that remained came a few ns after
       a strobe edge: a comparator's hold latch flipped inside one step, because its
       nodes carry under the default chgtol of charge and the truncation test did not
       see them, Newton's iterate ran off to NaN and every retry started from it (see
       the note on the converter stops at a latch flip). The decks now run at
       chgtol=3e-16 and reltol=2e-4, where no latch node moves more than 0.3 V in one
       step.
     - Every converter run in CI: a stop voids its run and fails its row.
       converter_sequence at every corner and converter_sine at tt run 7 and 13
       conversions. tests/test_xspice_netlist.py checks the netlist converter.
   * - 29
     - ota_cm_ac judged the OTA's first-stage common-mode loop on a hand copy of the OTA
       with lumped wiring, and read its margin modulo 360 degrees.
     - M
     - The bench holds the OTA by name, so the extracted OTA runs, and fits the
       closed-loop poles of four responses. The least damped pole sets the margin, and
       an unstable pole gives a negative one.
     - ota_cm_phase_margin at every corner and speed. tests/test_poles.py.
   * - 30
     - The model's hold gain came from two points with different histories, and the
       model had no large-signal gain loss.
     - M
     - The hold gain is the slope of three inputs (+0.55, -0.55 and 0 V), each after the
       same point, and a DC sweep of the amplify adds a cubic and fifth-order term. The
       agreement row also takes set B's residues at +-0.5 V (see the note on the
       history of a held input).
     - model_gain_agreement at every corner.
   * - 31
     - CI took 64 to 66 minutes on 8 cores, about 450 CPU-minutes.
     - S
     - Sequences in place of one input a run, the solver settings above, shorter
       benches with their records (see the note on the shorter benches), the Cf unit
       fault aimed at the interstage gain row of the capacitor array instead of the
       model bench, and the longest runs started first. Then KLU in the converter
       decks, the comparator's bisection in one transient, and 4 ns step bounds in
       threshold_core, mdac_settle and the model bench's MDAC runs, each with its
       records. The 2-core run of 3a62d5d took 95.1 minutes, and its runs add up to
       187.6 CPU-minutes, still over the aim of 180 (listed in signoff/pending).
     - The 2-core CI run named in the README.
   * - 32
     - The datasheet gave 136 edges from reset to the first valid code at both
       speeds; with slow high the first conversion passes with valid low.
     - M
     - 236 edges with slow high.
     - Datasheet run S, one-off, not kept.
