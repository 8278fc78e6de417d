// Conversion sequencer of the cyclic ADC. A conversion is 100 clocks, counted
// on a half-clock grid: 90 half-clocks of track, then ten slots of 11 half-clocks
// in which the two capacitor sets take turns amplifying and sampling. Because a
// slot is an odd number of half-clocks, each phase is placed so that it only ever
// changes on one kind of clock edge, and comes straight from a flop of that edge.
// The power-up wait runs on the same grid at negative half-clocks, with the OTA
// closed around set A's Cs after its first four clocks. The ten redundant
// decisions are added into dout at the start of the next conversion, with valid
// high for one clock.

`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       slow,
    input  logic       comp_hi,
    input  logic       comp_lo,

    // set A
    output logic       a_in,
    output logic       a_res_s,
    output logic       a_res_f,
    output logic       a_sum,
    output logic       a_ref,
    output logic       a_d1p,
    output logic       a_d1n,
    output logic       a_d2p,
    output logic       a_d2n,

    // set B
    output logic       b_res_s,
    output logic       b_sum,
    output logic       b_ref,
    output logic       b_d1p,
    output logic       b_d1n,
    output logic       b_d2p,
    output logic       b_d2n,

    // comparators, CMFB, bias
    output logic       strobe_odd,
    output logic       strobe_even,
    output logic       cm_p1,
    output logic       cm_p2,
    output logic       cm_init,
    output logic       bias_slow,

    // result
    output logic [9:0] dout,
    output logic       valid,
    output logic       track
);

  localparam int HALVES     = 200;
  localparam int TRACK_END  = 90;
  localparam int TRACK_A_DAC  = 3;
  localparam int TRACK_B_BACK = 18;
  localparam int TRACK_INPUT  = 21;
  localparam int SLOT_LEN   = 11;
  localparam int WAIT_CLKS  = 32;
  localparam int INIT_CLKS  = 42;
  localparam int WAIT_LOOP  = 8 - 2 * WAIT_CLKS;


  // Phase vector, one bit a phase
  typedef struct packed {
    logic a_in, a_res_s, a_res_f, a_sum, a_ref, a_d1p, a_d1n, a_d2p, a_d2n;
    logic b_res_s, b_sum, b_ref, b_d1p, b_d1n, b_d2p, b_d2n;
    logic strobe_odd, strobe_even, cm_p1, cm_p2, track;
  } phases_t;

  // reset synchroniser
  logic [1:0] rst_pipe;
  logic       rst_ok;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_ok = rst_pipe[1];

  // speed pin synchroniser
  logic [1:0] slow_pipe;

  always_ff @(posedge clk or negedge rst_ok)
    if (!rst_ok) slow_pipe <= 2'b00;
    else         slow_pipe <= {slow_pipe[0], slow};

  // counters
  logic       running, counting;
  logic [5:0] wait_count;
  logic [6:0] cycle;
  logic [6:0] cycle_next;
  logic       boundary;

  assign cycle_next = (cycle == 7'd99) ? 7'd0 : cycle + 7'd1;
  assign boundary   = running && (cycle_next == 7'd0);

  // decisions: hi and lo comparator bits of slots 1 to 10. Odd slots end on a
  // falling edge and even slots on a rising one, so each half has its own flops.
  logic [4:0]  odd_hi, odd_lo, even_hi, even_lo;
  logic [10:1] dec_hi, dec_lo;

  always_comb
    for (int i = 0; i < 5; i++) begin
      dec_hi[2*i+1] = odd_hi[i];
      dec_lo[2*i+1] = odd_lo[i];
      dec_hi[2*i+2] = even_hi[i];
      dec_lo[2*i+2] = even_lo[i];
    end

  // Level of every phase during the half-clock that starts at h. The power-up
  // wait is h = -64 to -1, and h = 0 starts the first conversion.
  function automatic phases_t phases_at(input int h, input logic [10:1] hi,
                                        input logic [10:1] lo);
    phases_t p;
    int      slot, s;
    logic    d_hi, d_lo;

    p = '0;
    if (h < 0) begin
      // Under reset and for four clocks every bootstrap is off so its capacitor
      // charges, set B pins the summing node on vrefn and set A's Cs halves take
      // the d = 0 DAC charge. Then set A's Cs close around the OTA, which holds
      // its outputs at vcm with no difference instead of railing on its offset.
      // Set B leaves vrefn while that loop still holds, so it enters track with
      // a known charge on its Cf.
      p.a_ref   = (h < WAIT_LOOP) || (h >= -2);
      p.b_sum   = (h < WAIT_LOOP) || (h >= -4);
      p.b_ref   = (h < -5);
      p.a_d1p   = (h < WAIT_LOOP + 1);
      p.a_d2n   = (h < WAIT_LOOP + 1);
      p.a_res_s = (h >= WAIT_LOOP + 2) && (h < -4);
      p.a_sum   = (h >= WAIT_LOOP + 1) && (h < -3);
      p.cm_p1   = 1'b1;
      return p;
    end

    if (h < TRACK_END) begin
      slot = 0;
      s    = h;
    end else begin
      slot = (h - TRACK_END) / SLOT_LEN + 1;
      s    = (h - TRACK_END) % SLOT_LEN;
    end

    // track
    // Every switch on the residue bus (a_res_s, a_res_f, b_res_s) changes at
    // least one half-clock away from a strobe edge, because a bootstrap that
    // turns off pulls the bus for a few ns while the comparators integrate.
    // Set B closes the OTA through track and still holds the last residue but
    // one, which rails the outputs after an over-range input, and after a reset
    // its Cs holds whatever it had. So track begins by closing set A's Cs, with
    // the d = 0 charge, around the OTA and letting set B sample the outputs it
    // holds, as the power-up wait does. Set A tracks the input after that.
    p.a_ref   = (h < TRACK_A_DAC + 1) || ((h >= TRACK_INPUT - 1) && (h < TRACK_END - 2));
    p.a_d1p   = (h >= TRACK_A_DAC) && (h < TRACK_A_DAC + 2);
    p.a_d2n   = (h >= TRACK_A_DAC) && (h < TRACK_A_DAC + 2);
    p.a_res_s = (h >= TRACK_A_DAC + 3) && (h < TRACK_B_BACK);
    p.a_sum   = (h >= TRACK_A_DAC + 2) && (h < TRACK_B_BACK - 1);
    p.b_sum   = (h < TRACK_A_DAC + 3) || ((h >= TRACK_B_BACK) && (h < TRACK_END - 2));
    p.b_ref   = (h >= TRACK_A_DAC + 4) && (h < TRACK_B_BACK - 3);
    p.b_res_s = (h >= TRACK_A_DAC + 4) && (h < TRACK_END + SLOT_LEN);
    p.a_in    = (h >= TRACK_INPUT) && (h < TRACK_END - 1);
    p.track   = (h >= TRACK_INPUT + 1) && (h < TRACK_END);
    p.a_res_f = (h >= TRACK_END);

    // hold start
    // The output still holds set B's last residue, so set A's signal plates step by
    // up to 0.9 V when they leave the input for it. Set A's summing plates join the
    // summing node at 89, set B's go to vrefn, Cf reaches the output at 90 and the Cs
    // halves at 92, once the loop on Cf has brought the output near the input. A
    // larger first step pulls the summing node below ground, where the off NMOS on it
    // leak enough at 85 C to cost 4 LSB at the slow speed.
    p.a_sum   = p.a_sum || (h == TRACK_END - 1);
    p.b_ref   = p.b_ref || (h == TRACK_END - 1);

    // slot 10 strobe ends in the next conversion
    p.strobe_even = (h == 0);

    // CMFB refresh toggles at the boundaries of slots 3 to 10. Eight toggles a
    // conversion keep p1 on rising edges and p2 on falling ones.
    p.cm_p1 = (slot <= 2) || (slot % 2 == 0 && s >= 1);
    p.cm_p2 = (slot >= 3) && (slot % 2 == 1) && (s >= 1);

    if (slot >= 1) begin
      d_hi = (slot >= 2) ? hi[slot-1] : 1'b0;
      d_lo = (slot >= 2) ? lo[slot-1] : 1'b0;

      if (slot % 2 == 1) begin
        // set A amplifies (slot 1: holds), set B samples
        p.a_sum   = (s >= 1) || (slot == 1);
        p.b_ref   = (s >= 1 || slot == 1) && (s < 9);
        if (slot >= 3)
          p.b_res_s = (s >= 3);
        if (slot == 1)
          p.a_res_s = (s >= 2);
        else if (s >= 1) begin
          p.a_d1p = d_hi || d_lo;
          p.a_d1n = !(d_hi || d_lo);
          p.a_d2p = d_hi;
          p.a_d2n = !d_hi;
        end
        p.strobe_odd = (s >= 10);
      end else begin
        // set B amplifies, set A samples
        p.b_sum   = (s >= 1);
        p.a_ref   = (s >= 1) && (s < 9);
        p.a_res_s = (slot == 2) || (s >= 3);
        if (s >= 1) begin
          p.b_d1p = d_hi || d_lo;
          p.b_d1n = !(d_hi || d_lo);
          p.b_d2p = d_hi;
          p.b_d2n = !d_hi;
        end
        p.strobe_even = (s >= 10);
      end
    end

    // the strobe of slot k stays high through s=0 of slot k+1
    if (slot >= 2 && s == 0) begin
      if (slot % 2 == 0) p.strobe_odd  = 1'b1;
      else               p.strobe_even = 1'b1;
    end
    return p;
  endfunction

  // code from the ten decisions, in half-LSB steps before the final shift
  function automatic logic [9:0] code_of(input logic [10:1] hi, input logic [10:1] lo);
    int sum;
    sum = 1024;
    for (int i = 1; i <= 10; i++) begin
      if (hi[i])       sum += (1 << (10 - i));
      else if (!lo[i]) sum -= (1 << (10 - i));
    end
    sum = sum >>> 1;
    if (sum < 0)    sum = 0;
    if (sum > 1023) sum = 1023;
    return sum[9:0];
  endfunction

  // posedge domain
  phases_t    pos_next;
  logic       change, first;
  logic       started, have_result;
  logic       invalid_now, invalid_done;
  logic [5:0] init_count;

  assign pos_next = phases_at(running ? 2 * int'(cycle_next) : 2 * int'(wait_count) - 2 * WAIT_CLKS,
                             dec_hi, dec_lo);
  assign change   = boundary && (slow_pipe[1] != bias_slow);
  assign first    = boundary && !started;

  always_ff @(posedge clk or negedge rst_ok) begin
    if (!rst_ok) begin
      running      <= 1'b0;
      counting     <= 1'b0;
      wait_count   <= '0;
      cycle        <= 7'd99;
      bias_slow    <= 1'b0;
      started      <= 1'b0;
      have_result  <= 1'b0;
      invalid_now  <= 1'b0;
      invalid_done <= 1'b0;
      init_count   <= '0;
      cm_init      <= 1'b1;
      dout         <= '0;
      valid        <= 1'b0;
      even_hi      <= '0;
      even_lo      <= '0;
      {a_ref, b_sum, a_res_s, a_res_f} <= 4'b1100;
      {b_d1p, b_d1n, b_d2p, b_d2n}     <= 4'b0000;
      {strobe_odd, cm_p1, track}       <= 3'b010;
    end else begin
      // power-up wait
      if (!running) begin
        wait_count <= wait_count + 6'd1;
        if (wait_count == WAIT_CLKS - 1) running <= 1'b1;
      end else begin
        cycle    <= cycle_next;
        counting <= 1'b1;
      end

      // conversion boundary: speed change, result bookkeeping
      if (boundary) begin
        started      <= 1'b1;
        have_result  <= started;
        invalid_done <= invalid_now;
        invalid_now  <= change;
        if (change) bias_slow <= slow_pipe[1];
      end

      // CMFB init during the wait and through the track phase of the first conversion
      // after reset or a speed change. In the wait the OTA inputs are pinned, so an
      // offset rails the outputs, and the CMFB must not store that common mode.
      if (first || change)       init_count <= INIT_CLKS - 1;
      else if (init_count != 0)  init_count <= init_count - 6'd1;
      cm_init <= !running || first || change || (init_count != 0);

      // decisions of even slots, taken at their slot end
      for (int i = 0; i < 5; i++)
        if (running && 2 * int'(cycle_next) == (TRACK_END + SLOT_LEN * (2*i+2)) % HALVES) begin
          even_hi[i] <= comp_hi;
          even_lo[i] <= comp_lo;
        end

      // result, one clock after the last decision
      valid <= 1'b0;
      if (running && cycle_next == 7'd1 && have_result) begin
        dout  <= code_of(dec_hi, dec_lo);
        valid <= !invalid_done;
      end

      a_ref      <= pos_next.a_ref;
      a_res_s    <= pos_next.a_res_s;
      a_res_f    <= pos_next.a_res_f;
      b_sum      <= pos_next.b_sum;
      b_d1p      <= pos_next.b_d1p;
      b_d1n      <= pos_next.b_d1n;
      b_d2p      <= pos_next.b_d2p;
      b_d2n      <= pos_next.b_d2n;
      strobe_odd <= pos_next.strobe_odd;
      cm_p1      <= pos_next.cm_p1;
      track      <= pos_next.track;
    end
  end

  // negedge domain, which follows the wait until the rising edge has counted the first cycle
  phases_t neg_next;

  assign neg_next = phases_at(counting ? 2 * int'(cycle) + 1 : 2 * int'(wait_count) - 2 * WAIT_CLKS - 1,
                             dec_hi, dec_lo);

  always_ff @(negedge clk or negedge rst_ok) begin
    if (!rst_ok) begin
      odd_hi <= '0;
      odd_lo <= '0;
      {a_in, a_sum}                   <= 2'b00;
      {a_d1p, a_d1n, a_d2p, a_d2n}    <= 4'b1001;
      {b_ref, b_res_s}                <= 2'b10;
      {strobe_even, cm_p2}            <= 2'b00;
    end else begin
      // decisions of odd slots, taken at their slot end
      for (int i = 0; i < 5; i++)
        if (counting && 2 * int'(cycle) + 1 == TRACK_END + SLOT_LEN * (2*i+1)) begin
          odd_hi[i] <= comp_hi;
          odd_lo[i] <= comp_lo;
        end

      a_in        <= neg_next.a_in;
      a_sum       <= neg_next.a_sum;
      a_d1p       <= neg_next.a_d1p;
      a_d1n       <= neg_next.a_d1n;
      a_d2p       <= neg_next.a_d2p;
      a_d2n       <= neg_next.a_d2n;
      b_ref       <= neg_next.b_ref;
      b_res_s     <= neg_next.b_res_s;
      strobe_even <= neg_next.strobe_even;
      cm_p2       <= neg_next.cm_p2;
    end
  end

endmodule
