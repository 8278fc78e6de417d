// VCD of the sequencer for the power estimate, beside sequencer_tb
`timescale 1ns/1ps

module sequencer_power_dump;

  localparam real WINDOW_NS = 7 * 100 * 40.0;

  string file;

  // Start at the first result, so the power-up wait is left out, and stop
  // after seven conversions at 25 MHz, before the testbench changes speed.
  initial begin
    if (!$value$plusargs("vcd=%s", file)) $fatal(1, "no +vcd=FILE given");
    $dumpfile(file);
    @(posedge sequencer_tb.valid);
    $dumpvars(1, sequencer_tb.dut);
    #(WINDOW_NS);
    $dumpflush;
    $finish;
  end

endmodule
