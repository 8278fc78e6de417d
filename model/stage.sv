// Real-number MDAC stage and comparators, driven by the sequencer's phases as
// the transistor core is. Every sample, hold, amplify and decision comes from
// the adc_model package, and the stage keeps its own record of each conversion
// so that a testbench can compare the sequencer's code with the model's.

`timescale 1ns/1ps

module stage_model (
    input  real  vin,
    input  logic a_in,
    input  logic a_res_s,
    input  logic a_res_f,
    input  logic a_sum,
    input  logic a_ref,
    input  logic a_d1p,
    input  logic a_d1n,
    input  logic a_d2p,
    input  logic a_d2n,
    input  logic b_res_s,
    input  logic b_sum,
    input  logic b_ref,
    input  logic b_d1p,
    input  logic b_d1n,
    input  logic b_d2p,
    input  logic b_d2n,
    input  logic strobe_odd,
    input  logic strobe_even,
    input  logic bias_slow,
    input  logic discard,
    output logic comp_hi,
    output logic comp_lo
);

  import adc_model::*;

  localparam int DAC_OFF = 2;
  localparam int DAC_BAD = 3;

  // comparator delay from the strobe's rising edge
  localparam realtime DECIDE_NS = 1.0;

  initial begin
    comp_hi = 1'b0;
    comp_lo = 1'b0;
  end

  // OTA output (differential) and the charge held on each set
  real   residue_v = 0.0;
  real   held_a = 0.0, held_b = 0.0;
  bit    a_holds_input = 1'b0;

  // conversion record
  bit  converting = 1'b0;
  int  samples = 0;
  int  conversions = 0;
  int  decisions = 0;
  int  decided[1:10];
  int  sum = 0;
  real sample_vin = 0.0;
  bit  sample_slow = 1'b0;
  int  errors = 0;

  // last finished conversion
  int  expected_code = 0;
  real expected_vin = 0.0;
  bit  expected_slow = 1'b0;

  task automatic model_error(input string what);
    errors++;
    $display("STAGE %0.3f ns: %s", $realtime, what);
  endtask

  // +1 with both halves on vrefp, -1 with both on vrefn, 0 with one each
  function automatic int dac_level(input logic d1p, d1n, d2p, d2n);
    if ({d1p, d1n, d2p, d2n} === 4'b0000) return DAC_OFF;
    if ((d1p ^ d1n) !== 1'b1 || (d2p ^ d2n) !== 1'b1) return DAC_BAD;
    return ((d1p ? 1 : -1) + (d2p ? 1 : -1)) / 2;
  endfunction

  // sampling
  always @(negedge a_ref)
    if (a_in === 1'b1) begin
      held_a        = vin;
      a_holds_input = 1'b1;
      if (converting)
        model_error($sformatf("input sampled after %0d decisions", decisions));
      converting  = 1'b1;
      samples++;
      decisions   = 0;
      sum         = 0;
      sample_vin  = vin;
      sample_slow = bias_slow;
    end else begin
      held_a        = residue_v;
      a_holds_input = 1'b0;
    end

  always @(negedge b_ref) held_b = residue_v;

  // Phases move in the nonblocking region of a clock edge, so the loop is
  // looked at 1 ps later, once all of them have settled.
  always @(a_sum or a_res_s or a_res_f or a_in or a_d1p or a_d1n or a_d2p or a_d2n
           or b_sum or b_res_s or b_ref or b_d1p or b_d1n or b_d2p or b_d2n) begin
    #0.001;
    settle_loop();
  end

  // A residue is worked out once for each loop state, so a phase that does not
  // touch the amplifying set leaves it and its noise draw alone.
  localparam int OPEN = 0, VCM = 1, HOLD = 2, FLIP = 3, AMPLIFY = 4, BAD_DAC = 5;

  int loop_mode = OPEN, loop_set = 0, loop_level = 0;

  task automatic settle_loop();
    int mode, set, level;

    mode  = OPEN;
    set   = 0;
    level = 0;
    if (a_sum === 1'b1 && b_sum !== 1'b1) begin
      set   = 1;
      level = dac_level(a_d1p, a_d1n, a_d2p, a_d2n);
      if (level == DAC_BAD)
        mode = BAD_DAC;
      else if (level != DAC_OFF)
        mode = AMPLIFY;
      else if (a_res_s === 1'b1 && a_res_f === 1'b1)
        mode = a_holds_input ? HOLD : FLIP;
      else
        mode = VCM;
    end else if (b_sum === 1'b1 && a_sum !== 1'b1) begin
      set   = 2;
      level = dac_level(b_d1p, b_d1n, b_d2p, b_d2n);
      if (level == DAC_BAD)
        mode = BAD_DAC;
      else if (level != DAC_OFF)
        mode = AMPLIFY;
      else
        mode = VCM;
    end else if (a_sum === 1'b1)
      mode = VCM;

    if (mode == loop_mode && set == loop_set && level == loop_level) return;
    loop_mode  = mode;
    loop_set   = set;
    loop_level = level;

    case (mode)
      AMPLIFY: residue_v = residue(set == 1 ? held_a : held_b, level, bias_slow, set != 1);
      HOLD:    residue_v = hold(held_a, bias_slow);
      FLIP:    residue_v = held_a;
      VCM:     residue_v = 0.0;
      BAD_DAC: model_error($sformatf("set %s on the summing node with a DAC half floating or on both references",
                                     set == 1 ? "A" : "B"));
      default: ;
    endcase
  endtask

  // Comparators, held by their latch until the next strobe. They decide on the
  // residue as it stands at the strobe edge.
  real strobe_level;
  int  strobe_decision;

  always @(posedge strobe_odd or posedge strobe_even) begin
    strobe_level    = residue_v;
    strobe_decision = decide(strobe_level);
    #(DECIDE_NS);
    comp_hi = (strobe_decision > 0);
    comp_lo = (strobe_decision >= 0);

    if (!converting)
      model_error("strobe outside a conversion");
    else begin
      decisions++;
      decided[decisions] = strobe_decision;
      sum += strobe_decision * (1 << (BITS - decisions));
      if (decisions == BITS) begin
        expected_code = code_of_sum(sum);
        expected_vin  = sample_vin;
        expected_slow = sample_slow;
        converting    = 1'b0;
        conversions++;
      end
    end
  end

  // under reset the conversion in progress is dropped from the record
  always @(posedge discard) converting = 1'b0;

endmodule
