// Self-checking testbench of the sequencer driving the real-number stage model.
`timescale 1ns/1ps

module sequencer_model_tb;

  import adc_model::cs_a_ff, adc_model::cf_a_ff, adc_model::cs_b_ff, adc_model::cf_b_ff, adc_model::cp_ff;
  import adc_model::ota_gain_fast_db, adc_model::ota_gain_slow_db;
  import adc_model::settle_fast, adc_model::settle_slow, adc_model::vref_v, adc_model::vos_mv;
  import adc_model::vth_hi_mv, adc_model::vth_lo_mv;
  import adc_model::noise_sample_vrms, adc_model::noise_residue_vrms;
  import adc_model::ota_cubic_fast, adc_model::ota_quintic_fast, adc_model::ota_cubic_slow, adc_model::ota_quintic_slow;
  import adc_model::load;

  localparam real     LSB           = 1.2 / 1024.0;
  localparam realtime HALF_FAST     = 20.0;
  localparam realtime HALF_SLOW     = 160.0;
  localparam int      RANDOM_INPUTS = 240;
  localparam int      SHOWN         = 30;

  // With a parameter file every code must stay this close to the ideal
  // transfer, which catches a file that did not reach the model.
  localparam int      SPREAD_LSB    = 8;

  // Rising edges from the release of rst_n to the first rise of track: two in
  // the reset synchroniser, the 32 clocks of the wait, the conversion boundary,
  // the ten rising edges of track's start, where set B is set against set A's
  // Cs, and track's own edge.
  localparam int WAIT_RISES = 46;

  // clock edges from a conversion boundary to the rise of track
  localparam int TRACK_EDGES = 22;

  logic clk = 1'b0, rst_n, slow = 1'b0;
  logic comp_hi, comp_lo;
  logic a_in, a_res_s, a_res_f, a_sum, a_ref, a_d1p, a_d1n, a_d2p, a_d2n;
  logic b_res_s, b_sum, b_ref, b_d1p, b_d1n, b_d2p, b_d2n;
  logic strobe_odd, strobe_even, cm_p1, cm_p2, cm_init, bias_slow;
  logic [9:0] dout;
  logic valid, track;
  real  vin = 0.0;

  sequencer dut (.*);

  stage_model stage (.*, .discard(!rst_n));

  // the clock follows the slow pin
  always #(slow ? HALF_SLOW : HALF_FAST) clk = !clk;

  int edges = 0, rises = 0;

  always @(clk) edges++;
  always @(posedge clk) rises++;

  // results
  int  failures = 0;
  int  reset_unknowns = 0;
  int  codes_checked[2] = '{0, 0};
  int  ideal_checked = 0;
  int  invalid_results = 0;
  int  speed_changes = 0;
  bit  ideal = 1'b1;
  int  shown = 0;

  task automatic fail(input string what);
    failures++;
    if (shown++ < SHOWN) $display("FAIL %0.3f ns: %s", $realtime, what);
  endtask

  // Unknown outputs

  function automatic logic [20:0] phase_vector();
    return {a_in, a_res_s, a_res_f, a_sum, a_ref, a_d1p, a_d1n, a_d2p, a_d2n,
            b_res_s, b_sum, b_ref, b_d1p, b_d1n, b_d2p, b_d2n,
            strobe_odd, strobe_even, cm_p1, cm_p2, track};
  endfunction

  task automatic check_known(input string when);
    logic [20:0] phases;
    int          unknown;

    phases  = phase_vector();
    unknown = 0;
    foreach (phases[i])
      if ($isunknown(phases[i])) unknown++;
    if ($isunknown(dout))      unknown++;
    if ($isunknown(valid))     unknown++;
    if ($isunknown(cm_init))   unknown++;
    if ($isunknown(bias_slow)) unknown++;
    if (unknown != 0) begin
      reset_unknowns += unknown;
      if (shown++ < SHOWN)
        $display("UNKNOWN %0.3f ns %s: phases %b cm_init %b bias_slow %b dout %b valid %b",
                 $realtime, when, phases, cm_init, bias_slow, dout, valid);
    end
  endtask

  // Switch pairs that short two nodes

  // Reset and the power-up wait pin the summing node on vrefn through set B and
  // hand the loop from set A to set B, so those two pairs are let through from
  // the assertion of rst_n until track first rises.
  bit in_wait = 1'b1;

  always @(negedge rst_n) in_wait = 1'b1;
  always @(posedge track) in_wait = 1'b0;

  function automatic bit on(input logic level);
    return level === 1'b1;
  endfunction

  task automatic check_pairs();
    logic any_a_dac, any_b_dac;

    any_a_dac = on(a_d1p) || on(a_d1n) || on(a_d2p) || on(a_d2n);
    any_b_dac = on(b_d1p) || on(b_d1n) || on(b_d2p) || on(b_d2n);

    if (on(a_in) && on(a_res_s)) fail("set A Cs on the input and the residue");
    if (on(a_in) && on(a_res_f)) fail("set A Cf on the input and the residue");
    if (on(a_in) && any_a_dac)   fail("set A Cs on the input and a reference");
    if (on(a_res_s) && any_a_dac) fail("set A Cs on the residue and a reference");
    if (on(b_res_s) && any_b_dac) fail("set B Cs on the residue and a reference");
    if (on(a_ref) && on(a_sum))  fail("set A summing plates on vrefn and the summing node");
    if (on(a_d1p) && on(a_d1n))  fail("set A first DAC half on both references");
    if (on(a_d2p) && on(a_d2n))  fail("set A second DAC half on both references");
    if (on(b_d1p) && on(b_d1n))  fail("set B first DAC half on both references");
    if (on(b_d2p) && on(b_d2n))  fail("set B second DAC half on both references");
    if (on(cm_p1) && on(cm_p2))  fail("CMFB refresh phases overlap");
    if (!in_wait) begin
      if (on(b_ref) && on(b_sum)) fail("set B summing plates on vrefn and the summing node");
      // set A may join while all its signal plates float, which keeps its charge
      if (on(a_sum) && on(b_sum) && (on(a_in) || on(a_res_s) || on(a_res_f) || any_a_dac))
        fail("both sets on the summing node");
    end
  endtask

  // Every output comes from a flop, so it can only move at a clock edge or at
  // the assertion of reset. Both are checked 1 ps later, once settled.
  always @(clk) begin
    #0.001;
    check_known("after a clock edge");
    check_pairs();
  end

  always @(rst_n) begin
    #0.001;
    check_known(rst_n ? "after reset release" : "under reset");
    check_pairs();
  end

  // Strobe spacing: no residue switch moves on the same edge as a strobe

  int strobe_edge = -1, bus_edge = -1;

  always @(strobe_odd or strobe_even)
    if (rst_n === 1'b1) begin
      strobe_edge = edges;
      if (bus_edge == edges) fail("strobe edge on the same clock edge as a residue switch");
    end

  always @(a_res_s or a_res_f or b_res_s)
    if (rst_n === 1'b1) begin
      bus_edge = edges;
      if (strobe_edge == edges) fail("residue switch on the same clock edge as a strobe");
    end

  // Speed changes, only at a boundary, which is TRACK_EDGES edges before track rises

  int speed_edge = -1;
  bit changed_since_sample = 1'b0;

  always @(bias_slow)
    if (rst_n === 1'b1) begin
      speed_changes++;
      speed_edge           = edges;
      changed_since_sample = 1'b1;
    end

  always @(posedge track)
    if (speed_edge >= 0) begin
      if (edges != speed_edge + TRACK_EDGES) fail("bias_slow changed away from a conversion boundary");
      speed_edge = -1;
    end

  // Power-up wait

  int released_at = -1;

  always @(posedge rst_n) released_at = rises;
  always @(negedge rst_n) released_at = -1;

  always @(posedge track)
    if (released_at >= 0) begin
      if (rises - released_at != WAIT_RISES)
        fail($sformatf("track rose %0d rising edges after reset release, expected %0d",
                       rises - released_at, WAIT_RISES));
      released_at = -1;
    end

  // Inputs, one for each sampling of set A

  real inputs[$];
  int  queued = 0;
  bit  sample_after_change = 1'b0;

  always @(stage.samples) begin
    sample_after_change  = changed_since_sample;
    changed_since_sample = 1'b0;
    if (queued > 0) begin
      vin = inputs.pop_front();
      queued--;
    end
  end

  // Results

  function automatic int ideal_code(input real v);
    int code;

    code = int'($floor(v / LSB + 0.25)) + 512;
    if (code < 0)    code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  // valid must rise on the second rising edge after the strobe of the last
  // decision, which is three clock edges after it
  int  due_edge = -1;
  int  resets = 0;
  int  valid_edge = -1;

  always @(negedge rst_n) resets++;

  always @(posedge valid) begin
    valid_edge = edges;
    if (edges != due_edge) fail("valid rose with no finished conversion due");
  end

  always @(negedge valid)
    if (rst_n === 1'b1 && edges != valid_edge + 2) fail("valid not high for exactly one clock");

  int  result_resets, result_code, distance, widest = 0;
  real result_vin;
  bit  result_slow, result_after_change;

  always @(stage.conversions) begin
    due_edge            = edges + 3;
    result_resets       = resets;
    result_code         = stage.expected_code;
    result_vin          = stage.expected_vin;
    result_slow         = stage.expected_slow;
    result_after_change = sample_after_change;

    wait (edges >= due_edge || resets != result_resets);
    #0.001;

    if (resets != result_resets)
      ;
    else if (result_after_change) begin
      invalid_results++;
      if (valid !== 1'b0) fail("valid for the first conversion after a speed change");
    end else if (valid !== 1'b1)
      fail($sformatf("no valid for the conversion of %0.6f V", result_vin));
    else begin
      codes_checked[result_slow]++;
      if (dout !== result_code)
        fail($sformatf("%0.6f V (%s) gave code %0d, the model %0d", result_vin,
                       result_slow ? "slow" : "fast", dout, result_code));
      distance = dout - ideal_code(result_vin);
      if (distance < 0) distance = -distance;
      if (distance > widest) widest = distance;
      if (distance > SPREAD_LSB)
        fail($sformatf("%0.6f V (%s) gave code %0d, %0d LSB from the ideal transfer", result_vin,
                       result_slow ? "slow" : "fast", dout, distance));
      if (ideal) begin
        ideal_checked++;
        if (dout !== ideal_code(result_vin))
          fail($sformatf("%0.6f V (%s) gave code %0d, the ideal transfer %0d", result_vin,
                         result_slow ? "slow" : "fast", dout, ideal_code(result_vin)));
      end
    end
  end

  // Input lists

  int input_seed = 20_251_115;

  function automatic real uniform_input();
    return -0.6 + 1.2 * ($unsigned($random(input_seed)) / 4294967296.0);
  endfunction

  task automatic queue_list();
    int  edge_codes[11] = '{-511, -256, -129, -128, -1, 0, 1, 127, 128, 255, 511};
    real ends[5]        = '{-0.6, 0.6, -0.5999, 0.5999, 0.0};

    foreach (ends[i]) inputs.push_back(ends[i]);

    // both sides of a code edge, and of each comparator threshold
    foreach (edge_codes[i]) begin
      inputs.push_back((edge_codes[i] - 0.26) * LSB);
      inputs.push_back((edge_codes[i] - 0.24) * LSB);
    end
    inputs.push_back(-0.1501);
    inputs.push_back(-0.1499);
    inputs.push_back(0.1499);
    inputs.push_back(0.1501);

    repeat (RANDOM_INPUTS) inputs.push_back(uniform_input());
    queued = inputs.size();
  endtask

  task automatic queue_random(input int count);
    repeat (count) inputs.push_back(uniform_input());
    queued = inputs.size();
  endtask

  // Wait until every queued input has been converted and its result checked.
  task automatic drain();
    wait (queued == 0);
    @(stage.samples);
    @(stage.conversions);
    wait (edges > due_edge);
  endtask

  // A reset asserted between clock edges in the middle of a slot
  task automatic reset_mid_conversion();
    @(posedge track);
    repeat (62) @(posedge clk);
    #7 rst_n = 1'b0;

    #1;
    if (a_ref !== 1'b1 || b_sum !== 1'b1 || cm_init !== 1'b1 || valid !== 1'b0)
      fail("reset did not take effect at once");
    if (a_in !== 1'b0 || a_res_s !== 1'b0 || a_res_f !== 1'b0 || b_res_s !== 1'b0)
      fail("a bootstrapped switch is on under reset");

    #500;
    @(negedge clk);
    #7 rst_n = 1'b1;
  endtask

  // Model parameters

  task automatic load_parameters(input string path);
    load(path);
    $display("model: cs_a_ff %g, cf_a_ff %g, cs_b_ff %g, cf_b_ff %g, cp_ff %g",
             cs_a_ff, cf_a_ff, cs_b_ff, cf_b_ff, cp_ff);
    $display("model: ota_gain_fast_db %g, ota_gain_slow_db %g", ota_gain_fast_db, ota_gain_slow_db);
    $display("model: settle_fast %g, settle_slow %g, vref_v %g, vos_mv %g, vth_hi_mv %g, vth_lo_mv %g",
             settle_fast, settle_slow, vref_v, vos_mv, vth_hi_mv, vth_lo_mv);
    $display("model: noise_sample_vrms %g, noise_residue_vrms %g", noise_sample_vrms, noise_residue_vrms);
    $display("model: ota_cubic_fast %g, ota_quintic_fast %g, ota_cubic_slow %g, ota_quintic_slow %g",
             ota_cubic_fast, ota_quintic_fast, ota_cubic_slow, ota_quintic_slow);
  endtask

  // Sequence

  string params;

  initial begin
    rst_n = 1'b0;
    if ($value$plusargs("params=%s", params)) begin
      load_parameters(params);
      ideal = 1'b0;
      $display("model parameters: %s", params);
    end else
      $display("model parameters: ideal");

    // power-on with rst_n low from time 0
    #1 check_known("at power-on");
    #300 rst_n = 1'b1;

    // fast speed
    queue_list();
    drain();

    // slow pin raised inside a conversion
    @(posedge track);
    repeat (60) @(posedge clk);
    #7 slow = 1'b1;
    queue_random(4);
    drain();
    if (bias_slow !== 1'b1) fail("bias_slow did not follow the slow pin");

    // slow speed
    queue_list();
    drain();

    // reset in a slow conversion, which also brings a speed change at the
    // first boundary because bias_slow starts low
    reset_mid_conversion();
    queue_random(6);
    drain();

    // slow pin lowered right at a boundary
    @(stage.conversions);
    @(posedge clk);
    #0.001 slow = 1'b0;
    queue_random(6);
    drain();
    if (bias_slow !== 1'b0) fail("bias_slow did not follow the slow pin");

    // reset in a fast conversion
    reset_mid_conversion();
    queue_random(6);
    drain();

    // every speed change must have had its invalid conversion
    if (invalid_results != speed_changes)
      fail($sformatf("%0d speed changes but %0d conversions with valid low",
                     speed_changes, invalid_results));
    if (codes_checked[0] < RANDOM_INPUTS || codes_checked[1] < RANDOM_INPUTS)
      fail("fewer codes checked than inputs queued");

    $display("codes_fast = %0d", codes_checked[0]);
    $display("codes_slow = %0d", codes_checked[1]);
    $display("transfer_checks = %0d", ideal_checked);
    $display("spread_lsb = %0d", widest);
    $display("speed_changes = %0d", speed_changes);
    $display("model_errors = %0d", stage.errors);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures + stage.errors);
    $finish;
  end

  // A run that stops converting never prints its figures.
  initial begin
    #25_000_000;
    $fatal(1, "time-out at %0.3f ns with %0d conversions", $realtime, stage.conversions);
  end

endmodule
