Design review
=============

Each case below is a failing case found in the plan before circuit design (rows 1 to 13)
or in a second reading of the plan against the specification (row 14), in our words,
with what was done about it and what shows it now. Severity S is serious, M minor. The
tests named here run in CI: the signoff benches on the schematic, the Icarus testbench
and the Python tests.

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
     - mdac_settle prints gain_static and gain_160ns.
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
     - The model's DNL run is not built yet.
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
     - Not built yet. The OTA, CMFB and capacitor array get configurations of kind
       analog, with the loop-gain, phase-margin and settling rows at the same limits,
       once they are drawn.
     - Listed in signoff/pending.
