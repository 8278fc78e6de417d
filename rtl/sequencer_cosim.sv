// The sequencer behind ngspice's d_cosim. ivlng stalls on an output port wider
// than 32 bits, so the phases and dout leave on one port and valid and track on
// a second one.
`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [4:0]  in_bits,
    output logic [31:0] out_bits,
    output logic [1:0]  status_bits
);

  logic [31:0] core_bits;
  logic        valid, track;

  // ivlng also stalls on an unknown output, so an X before reset leaves as 0
  for (genvar i = 0; i < 32; i++) begin : known
    assign out_bits[i] = (core_bits[i] === 1'b1);
  end

  assign status_bits = {valid === 1'b1, track === 1'b1};

  sequencer core (
      .clk        (in_bits[4]),
      .rst_n      (in_bits[3]),
      .slow       (in_bits[2]),
      .comp_hi    (in_bits[1]),
      .comp_lo    (in_bits[0]),
      .a_in       (core_bits[31]),
      .a_res_s    (core_bits[30]),
      .a_res_f    (core_bits[29]),
      .a_sum      (core_bits[28]),
      .a_ref      (core_bits[27]),
      .a_d1p      (core_bits[26]),
      .a_d1n      (core_bits[25]),
      .a_d2p      (core_bits[24]),
      .a_d2n      (core_bits[23]),
      .b_res_s    (core_bits[22]),
      .b_sum      (core_bits[21]),
      .b_ref      (core_bits[20]),
      .b_d1p      (core_bits[19]),
      .b_d1n      (core_bits[18]),
      .b_d2p      (core_bits[17]),
      .b_d2n      (core_bits[16]),
      .strobe_odd (core_bits[15]),
      .strobe_even(core_bits[14]),
      .cm_p1      (core_bits[13]),
      .cm_p2      (core_bits[12]),
      .cm_init    (core_bits[11]),
      .bias_slow  (core_bits[10]),
      .dout       (core_bits[9:0]),
      .valid      (valid),
      .track      (track)
  );

endmodule
