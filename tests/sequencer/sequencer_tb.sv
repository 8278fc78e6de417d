// Short self-checking testbench of the sequencer with an ideal residue model.
`timescale 1ns/1ps

module sequencer_tb;

  localparam real VREF = 0.6;
  localparam real LSB  = 2.0 * VREF / 1024.0;

  logic clk = 1'b0, rst_n = 1'b1, slow = 1'b0;
  logic comp_hi, comp_lo;
  logic a_in, a_res_s, a_res_f, a_sum, a_ref, a_d1p, a_d1n, a_d2p, a_d2n;
  logic b_res_s, b_sum, b_ref, b_d1p, b_d1n, b_d2p, b_d2n;
  logic strobe_odd, strobe_even, cm_p1, cm_p2, cm_init, bias_slow;
  logic [9:0] dout;
  logic valid, track;

  sequencer dut (.*);

  int  failures = 0;
  real half_ns  = 20.0;

  always #(half_ns) clk = !clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t ns: %s", $time, what);
  endtask

  // Ideal residue: follows the sets' phases. The comparator inputs are decided
  // on the strobe's rising edge and held, as the SR latch does.
  real vin = 0.0, held_a = 0.0, held_b = 0.0, residue = 0.0;
  real dac_a, dac_b;

  function automatic real dac_of(input logic d1p, d1n, d2p, d2n);
    return 0.5 * VREF * ((d1p ? 1.0 : 0.0) - (d1n ? 1.0 : 0.0) + (d2p ? 1.0 : 0.0) - (d2n ? 1.0 : 0.0));
  endfunction

  always @(negedge a_ref) held_a = a_in ? vin : residue;
  always @(negedge b_ref) held_b = residue;

  always @* begin
    dac_a = dac_of(a_d1p, a_d1n, a_d2p, a_d2n);
    dac_b = dac_of(b_d1p, b_d1n, b_d2p, b_d2n);
  end

  always @(posedge a_sum or posedge a_res_s or posedge b_sum or posedge a_d1p or posedge a_d1n or posedge a_d2p
           or posedge a_d2n or posedge b_d1p or posedge b_d1n or posedge b_d2p or posedge b_d2n) begin
    #1;
    if (a_sum && !a_in && (a_d1p || a_d1n)) residue = 2.0 * held_a - dac_a;
    else if (a_sum && a_res_s)             residue = held_a;
    else if (b_sum && !track && (b_d1p || b_d1n)) residue = 2.0 * held_b - dac_b;
  end

  logic strobe;
  assign strobe = strobe_odd || strobe_even;

  always @(posedge strobe) begin
    #5;
    comp_hi = (residue >  VREF / 4.0);
    comp_lo = (residue > -VREF / 4.0);
  end

  // Rules checked on every edge of the phases
  // rules hold from the first falling edge of the running grid
  logic checking = 1'b0;
  always @(negedge clk) checking <= rst_n && dut.counting;

  realtime a_ref_fell = -1e9, a_in_fell = -1e9, b_ref_fell = -1e9;
  realtime last_sample = -1e9;

  always @(negedge a_ref) begin a_ref_fell = $realtime; last_sample = $realtime; end
  always @(negedge b_ref) begin b_ref_fell = $realtime; last_sample = $realtime; end
  always @(negedge a_in)  a_in_fell  = $realtime;

  always @(negedge a_in)
    if (!checking || !rst_n) ;
    else if (a_ref) fail("input switches opened before set A's summing plates");
    else if ($realtime - a_ref_fell != half_ns)
      fail("input switches did not open one half-clock after the summing plates");

  always @(negedge track)
    if (checking && rst_n && $realtime - a_in_fell != half_ns) fail("track did not fall one half-clock after the input switches opened");

  always @(posedge track)
    if (!a_in) fail("track rose while set A was not tracking");

  // the CMFB init must be over, and quiet, when set A samples the input
  always @(negedge a_ref)
    if (checking && rst_n && a_in && cm_init) fail("CMFB init still running at the input sampling");

  // break before make on every plate
  always @* begin
    if (checking && rst_n) begin
      if (a_sum && a_ref) fail("set A summing plates on the summing node and vrefn");
      if (b_sum && b_ref) fail("set B summing plates on the summing node and vrefn");
      if (a_in && (a_res_s || a_res_f)) fail("set A plates on the input and the residue");
      if (a_res_s && (a_d1p || a_d1n || a_d2p || a_d2n)) fail("set A Cs on the output and the DAC");
      if (b_res_s && (b_d1p || b_d1n || b_d2p || b_d2n)) fail("set B Cs on the output and the DAC");
      if ((a_d1p && a_d1n) || (a_d2p && a_d2n) || (b_d1p && b_d1n) || (b_d2p && b_d2n))
        fail("a DAC half on both references");
      // Set A may join set B on the summing node while its signal plates float,
      // which keeps the charge on its capacitors, as at half-clock 5 of track.
      if (a_sum && b_sum && !track && (a_in || a_res_s || a_res_f || a_d1p || a_d1n || a_d2p || a_d2n))
        fail("both sets on the summing node outside track");
      if (cm_p1 && cm_p2) fail("CMFB refresh phases overlap");
    end
  end

  // A summing plate that floats while its signal plates close onto another node can
  // be pulled below ground, so every closing edge must find that set's summing
  // plates on the summing node or on vrefn. Set B's Cf is wired to the output, so
  // only its residue and DAC switches are checked.
  always @(posedge a_in or posedge a_res_s or posedge a_res_f or posedge a_d1p or posedge a_d1n
           or posedge a_d2p or posedge a_d2n) begin
    #1;
    if (rst_n && dut.rst_ok && !a_sum && !a_ref)
      fail("set A's signal plates closed while its summing plates float");
  end

  always @(posedge b_res_s or posedge b_d1p or posedge b_d1n or posedge b_d2p or posedge b_d2n) begin
    #1;
    if (rst_n && dut.rst_ok && !b_sum && !b_ref)
      fail("set B's signal plates closed while its summing plates float");
  end

  // no switch on the residue bus within a half-clock of a strobe edge
  realtime strobe_moved = -1e9, bus_moved = -1e9;

  always @(strobe_odd or strobe_even) begin
    strobe_moved = $realtime;
    if (checking && $realtime - bus_moved < half_ns)
      fail("strobe edge less than a half-clock after a residue switch");
  end

  always @(a_res_s or a_res_f or b_res_s) begin
    bus_moved = $realtime;
    if (checking && $realtime - strobe_moved < half_ns)
      fail("residue switch less than a half-clock after a strobe edge");
  end

  // After four clocks of the wait the OTA stays in closed loop: the summing node
  // is never pinned on vrefn again, and some set's summing plates are on it.
  logic waiting;
  always @(negedge clk) waiting <= rst_n && dut.rst_ok && (dut.running || dut.wait_count > 5);

  always @* begin
    if (waiting && rst_n) begin
      if ((a_sum && a_ref) || (b_sum && b_ref)) fail("summing node pinned on vrefn after the first clocks of the wait");
      if (!dut.running && a_sum && !a_res_s && !b_sum) fail("OTA open loop in the wait");
    end
  end

  // no refresh edge within 20 ns of a sampling instant
  always @(cm_p1 or cm_p2)
    if (checking && $realtime - last_sample <= half_ns)
      fail("CMFB refresh toggled within 20 ns of a sampling instant");

  // each phase changes on one kind of clock edge only, in the wait too
  function automatic logic [20:0] phase_vector();
    return {a_in, a_res_s, a_res_f, a_sum, a_ref, a_d1p, a_d1n, a_d2p, a_d2n,
            b_res_s, b_sum, b_ref, b_d1p, b_d1n, b_d2p, b_d2n,
            strobe_odd, strobe_even, cm_p1, cm_p2, track};
  endfunction

  localparam logic [20:0] ON_RISING = 21'b011010000010111110101;

  logic [20:0] prior;
  always @(posedge clk or negedge clk) begin
    prior = phase_vector();
    #1;
    if (rst_n && dut.rst_ok) begin
      if (clk && ((phase_vector() ^ prior) & ~ON_RISING) != 0)
        fail($sformatf("falling-edge phase changed on a rising edge: %b", (phase_vector() ^ prior)));
      if (!clk && ((phase_vector() ^ prior) & ON_RISING) != 0)
        fail($sformatf("rising-edge phase changed on a falling edge: %b", (phase_vector() ^ prior)));
    end
  end

  // unknown outputs after reset
  task automatic check_known(input string when);
    if ((^{phase_vector(), cm_init, bias_slow, dout, valid}) === 1'bx)
      fail($sformatf("unknown output %s: %b %b %b %b %b", when, phase_vector(), cm_init, bias_slow, dout, valid));
  endtask

  // one conversion of a DC input
  task automatic convert(input real lsb_in, output int code);
    vin = lsb_in * LSB;
    @(posedge valid);
    code = dout;
  endtask

  int code, expected, valids;
  real inputs[7] = '{-499.75, -250.75, -128.75, 0.25, 128.25, 250.25, 499.25};

  initial begin
    comp_hi = 1'b0;
    comp_lo = 1'b0;
    #1 rst_n = 1'b0;
    #2 check_known("during reset");
    #100 rst_n = 1'b1;
    @(posedge clk);
    check_known("after reset");
    @(posedge track);
    if (!cm_init) fail("CMFB init not held through the first conversion's track");

    // conversions at the code edges and in the middle of the range
    vin = inputs[0] * LSB;
    @(posedge valid);
    foreach (inputs[i]) begin
      vin = inputs[i] * LSB;
      @(posedge valid);
      expected = $floor(inputs[i] + 0.25) + 512;
      if (dout != expected)
        fail($sformatf("input %0.2f LSB gave code %0d, expected %0d", inputs[i], dout, expected));
    end

    // slow pin raised in the middle of a slot
    @(posedge track);
    repeat (60) @(posedge clk);
    slow = 1'b1;
    repeat (10) @(posedge clk);
    if (bias_slow) fail("bias_slow followed the pin inside a conversion");
    @(posedge track);
    if (!bias_slow) fail("bias_slow not applied at the next conversion boundary");
    if (!cm_init) fail("CMFB init not rerun after the speed change");
    repeat (10) @(posedge clk);
    valids = 0;
    fork
      repeat (150) @(posedge clk);
      forever @(posedge valid) valids++;
    join_any
    disable fork;
    if (valids != 0) fail("the conversion after a speed change was marked valid");

    // conversion after the invalid one is valid again
    @(posedge valid);
    if (!valid) fail("no valid after the speed change settled");

    // slow pin lowered exactly at a boundary
    @(posedge track);
    slow = 1'b0;
    @(posedge track);
    @(posedge track);
    if (bias_slow) fail("bias_slow not released");

    // reset in the middle of a conversion, asserted between edges
    repeat (37) @(posedge clk);
    #7 rst_n = 1'b0;
    #1 if (dut.running || !a_ref || !b_sum || !cm_init) fail("reset did not take effect at once");
    if (a_in || a_res_s || a_res_f || b_res_s) fail("a bootstrap is on under reset, so its capacitor cannot charge");
    check_known("under reset");
    #200 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    check_known("after the second reset");
    @(posedge valid);

    $display("sequencer_tb: %0d failures", failures);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
