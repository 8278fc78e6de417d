// Conversion-level records of the model: a coherent sine, a slow ramp or a
// list of DC inputs, one code a line, or set B's residues for listed inputs.
`timescale 1ns/1ps

module converter_tb;
  import adc_model::*;

  localparam real FULL_SCALE = 1.2;

  string params, mode, out_path, dc_list;
  int    slow_pin, samples, cycles, fd, dc_fd, decision;
  real   amplitude_dbfs, amplitude, vin, vin_lsb, lsb, ramp_over;

  initial begin
    lsb = FULL_SCALE / CODES;
    if ($value$plusargs("params=%s", params)) load(params);
    // transistor transients are noiseless, so a comparison with them leaves the noise out
    if ($test$plusargs("noiseless")) begin
      noise_sample_vrms  = 0.0;
      noise_residue_vrms = 0.0;
    end
    if (!$value$plusargs("slow=%d", slow_pin))  $fatal(1, "slow=0|1 is required");
    if (!$value$plusargs("mode=%s", mode))      $fatal(1, "mode=sine|ramp|dc|residue is required");
    if (!$value$plusargs("out=%s", out_path))   $fatal(1, "out=FILE is required");
    if (!$value$plusargs("seed=%d", seed))      seed = 1;

    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out_path);

    // coherent sine, a prime number of cycles in the record
    if (mode == "sine") begin
      if (!$value$plusargs("samples=%d", samples)) samples = 4096;
      if (!$value$plusargs("cycles=%d", cycles))   cycles = 2039;
      if (!$value$plusargs("dbfs=%f", amplitude_dbfs)) amplitude_dbfs = -0.5;
      amplitude = 0.5 * FULL_SCALE * 10.0 ** (amplitude_dbfs / 20.0);
      for (int n = 0; n < samples; n++) begin
        vin = amplitude * $sin(2.0 * 3.14159265358979 * cycles * n / samples);
        $fdisplay(fd, "%0d", convert(vin, slow_pin[0]));
      end
    end

    // ramp from below code 0 to above code 1023, so every code has its full width
    else if (mode == "ramp") begin
      if (!$value$plusargs("samples=%d", samples)) samples = 65536;
      ramp_over = 4.0 * lsb;
      for (int n = 0; n < samples; n++) begin
        vin = -0.5 * FULL_SCALE - ramp_over + (FULL_SCALE + 2.0 * ramp_over) * (n + 0.5) / samples;
        $fdisplay(fd, "%0d", convert(vin, slow_pin[0]));
      end
    end

    // DC inputs in LSB, one a line
    else if (mode == "dc") begin
      if (!$value$plusargs("inputs=%s", dc_list)) $fatal(1, "inputs=FILE is required");
      dc_fd = $fopen(dc_list, "r");
      if (dc_fd == 0) $fatal(1, "cannot open %s", dc_list);
      while ($fscanf(dc_fd, " %f ", vin_lsb) == 1)
        $fdisplay(fd, "%0.2f %0d", vin_lsb, convert(vin_lsb * lsb, slow_pin[0]));
      if (!$feof(dc_fd)) $fatal(1, "unreadable input in %s", dc_list);
      $fclose(dc_fd);
    end

    // set B's settled residues without noise, for held inputs and decisions, one a line
    else if (mode == "residue") begin
      if (!$value$plusargs("inputs=%s", dc_list)) $fatal(1, "inputs=FILE is required");
      dc_fd = $fopen(dc_list, "r");
      if (dc_fd == 0) $fatal(1, "cannot open %s", dc_list);
      while ($fscanf(dc_fd, " %f %d ", vin, decision) == 2)
        $fdisplay(fd, "%.9f", settled_residue(vin, decision, slow_pin[0], 1'b1));
      if (!$feof(dc_fd)) $fatal(1, "unreadable input in %s", dc_list);
      $fclose(dc_fd);
    end

    else $fatal(1, "unknown mode %s", mode);

    $fclose(fd);
    $display("interstage_gain_a = %.9f", interstage_gain(slow_pin[0], 1'b0));
    $display("interstage_gain_b = %.9f", interstage_gain(slow_pin[0], 1'b1));
    $finish;
  end

endmodule
