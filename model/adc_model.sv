// Real-number model of the cyclic ADC's 1.5-bit stage and of a whole conversion.
// Every figure of the stage (capacitors, OTA gain, offset, settling, comparator
// thresholds, reference and noise) is a parameter of one corner, loaded from the
// file that the model bench's transistor runs write. Nothing is trimmed. The
// defaults are an ideal stage, so a model with no file loaded converts exactly.

`timescale 1ns/1ps

package adc_model;

  localparam int BITS = 10;
  localparam int CODES = 1 << BITS;

  // corner parameters, ideal defaults; set A holds and amplifies V2, V4 to V8,
  // set B amplifies V1, V3 to V9
  real cs_a_ff          = 200.0;
  real cf_a_ff          = 200.0;
  real cs_b_ff          = 200.0;
  real cf_b_ff          = 200.0;
  real cp_ff            = 0.0;
  real ota_gain_fast_db = 300.0;
  real ota_gain_slow_db = 300.0;
  real hold_gain_fast   = 1.0;
  real hold_gain_slow   = 1.0;
  real settle_fast      = 0.0;
  real settle_slow      = 0.0;
  real vref_v           = 0.6;
  real vos_mv           = 0.0;
  real vth_hi_mv        = 150.0;
  real vth_lo_mv        = -150.0;
  real noise_sample_vrms  = 0.0;
  real noise_residue_vrms = 0.0;
  real ota_cubic_fast   = 0.0;
  real ota_quintic_fast = 0.0;
  real ota_cubic_slow   = 0.0;
  real ota_quintic_slow = 0.0;

  int  seed = 1;

  localparam int PARAMETERS = 21;

  // Returns the parameter's index, or -1 for a figure that the model does not
  // use. Icarus mishandles a case on strings, hence the chain.
  function automatic int set_parameter(input string name, input real value);
    if      (name == "cs_a_ff")            begin cs_a_ff = value;            return 0;  end
    else if (name == "cf_a_ff")            begin cf_a_ff = value;            return 1;  end
    else if (name == "cp_ff")              begin cp_ff = value;              return 2;  end
    else if (name == "ota_gain_fast_db")   begin ota_gain_fast_db = value;   return 3;  end
    else if (name == "ota_gain_slow_db")   begin ota_gain_slow_db = value;   return 4;  end
    else if (name == "settle_fast")        begin settle_fast = value;        return 5;  end
    else if (name == "settle_slow")        begin settle_slow = value;        return 6;  end
    else if (name == "vref_v")             begin vref_v = value;             return 7;  end
    else if (name == "vos_mv")             begin vos_mv = value;             return 8;  end
    else if (name == "vth_hi_mv")          begin vth_hi_mv = value;          return 9;  end
    else if (name == "vth_lo_mv")          begin vth_lo_mv = value;          return 10; end
    else if (name == "noise_sample_vrms")  begin noise_sample_vrms = value;  return 11; end
    else if (name == "noise_residue_vrms") begin noise_residue_vrms = value; return 12; end
    else if (name == "hold_gain_fast")     begin hold_gain_fast = value;     return 13; end
    else if (name == "hold_gain_slow")     begin hold_gain_slow = value;     return 14; end
    else if (name == "cs_b_ff")            begin cs_b_ff = value;            return 15; end
    else if (name == "cf_b_ff")            begin cf_b_ff = value;            return 16; end
    else if (name == "ota_cubic_fast")     begin ota_cubic_fast = value;     return 17; end
    else if (name == "ota_quintic_fast")   begin ota_quintic_fast = value;   return 18; end
    else if (name == "ota_cubic_slow")     begin ota_cubic_slow = value;     return 19; end
    else if (name == "ota_quintic_slow")   begin ota_quintic_slow = value;   return 20; end
    return -1;
  endfunction

  // Reads "name = value" lines. The transistor runs print more figures than the
  // model uses, and those are passed over, but a line that does not parse, a
  // missing file or a missing parameter stops the run.
  function automatic void load(input string path);
    int    fd, count, index;
    string name;
    real   value;
    bit [PARAMETERS-1:0] found;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
    found = '0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, " %s = %f ", name, value);
      if (count == 2) begin
        index = set_parameter(name, value);
        if (index >= 0) found[index] = 1'b1;
      end else if (!$feof(fd) || count > 0)
        $fatal(1, "model parameters: unreadable line in %s", path);
    end
    $fclose(fd);
    if (!(&found)) $fatal(1, "model parameters: %s lacks some (found %b)", path, found);
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // OTA open-loop gain at a speed
  function automatic real ota_gain(input bit slow);
    return 10.0 ** ((slow ? ota_gain_slow_db : ota_gain_fast_db) / 20.0);
  endfunction

  // OTA input error beyond the linear one for a differential output v, from the
  // static transfer. Divided by the feedback factor it is the output's loss at
  // large swing.
  function automatic real ota_error(input real v, input bit slow);
    return slow ? ota_cubic_slow * v ** 3 + ota_quintic_slow * v ** 5
                : ota_cubic_fast * v ** 3 + ota_quintic_fast * v ** 5;
  endfunction

  // Amplify: Cs and Cf charged to v, Cs flips to the DAC, Cf closes the loop.
  // The feedback factor counts the summing-node parasitic, and finite gain
  // scales both the signal and the DAC term.
  function automatic real cs_of(input bit set_b);
    return set_b ? cs_b_ff : cs_a_ff;
  endfunction

  function automatic real cf_of(input bit set_b);
    return set_b ? cf_b_ff : cf_a_ff;
  endfunction

  function automatic real beta_amplify(input bit set_b);
    return cf_of(set_b) / (cs_of(set_b) + cf_of(set_b) + cp_ff);
  endfunction

  function automatic real loop_loss(input real beta, input bit slow);
    return 1.0 / (1.0 + 1.0 / (ota_gain(slow) * beta));
  endfunction

  function automatic real interstage_gain(input bit slow, input bit set_b);
    return (cs_of(set_b) + cf_of(set_b)) / cf_of(set_b) * loop_loss(beta_amplify(set_b), slow);
  endfunction

  function automatic real dac_gain(input bit slow, input bit set_b);
    return cs_of(set_b) / cf_of(set_b) * loop_loss(beta_amplify(set_b), slow);
  endfunction

  // Hold: set A's capacitors both flip around, so the feedback factor is near
  // 1 and the offset appears once. The linear gain is the transistors' own,
  // because the sampling network loses a little of the input that no term here
  // holds. V0 carries the OTA noise and set B's sampled noise like any residue.
  function automatic real beta_hold();
    return (cs_a_ff + cf_a_ff) / (cs_a_ff + cf_a_ff + cp_ff);
  endfunction

  function automatic real hold(input real vin, input bit slow);
    real v_linear;

    v_linear = (slow ? hold_gain_slow : hold_gain_fast) * (vin + noise_sample_vrms * gaussian())
               + noise_residue_vrms * gaussian() + vos_mv * 1.0e-3 / beta_hold();
    return v_linear - ota_error(v_linear, slow) / beta_hold();
  endfunction

  // An amplify without noise, from the static gains of the set and speed in use.
  // A conversion works these out once for each set, not once a residue.
  function automatic real amplified(input real v, input int d, input real gain, input real dac,
                                    input real offset, input real beta, input bit slow);
    real v_linear;

    v_linear = gain * v - d * dac * vref_v + offset;
    return v_linear - ota_error(v_linear, slow) / beta;
  endfunction

  // settled residue without noise
  function automatic real settled_residue(input real v, input int d, input bit slow, input bit set_b);
    return amplified(v, d, interstage_gain(slow, set_b), dac_gain(slow, set_b),
                     vos_mv * 1.0e-3 / beta_amplify(set_b), beta_amplify(set_b), slow);
  endfunction

  // The settled value is v_settled plus noise, and the amplify phase ends with a
  // signed share of the step from the last residue still left.
  function automatic real unsettled(input real v, input real v_settled, input bit slow);
    real v_final, settle;

    v_final = v_settled + noise_residue_vrms * gaussian();
    settle  = slow ? settle_slow : settle_fast;
    return v_final + settle * (v_final - v);
  endfunction

  // one residue
  function automatic real residue(input real v, input int d, input bit slow, input bit set_b);
    return unsettled(v, settled_residue(v, d, slow, set_b), slow);
  endfunction

  function automatic int decide(input real v);
    if (v > vth_hi_mv * 1.0e-3)      return 1;
    else if (v < vth_lo_mv * 1.0e-3) return -1;
    else                             return 0;
  endfunction

  // code from the sum of d_i 2^(10-i), in half-LSB steps
  function automatic int code_of_sum(input int sum);
    int code;

    code = (1024 + sum) >>> 1;
    if (code < 0)         code = 0;
    if (code > CODES - 1) code = CODES - 1;
    return code;
  endfunction

  // whole conversion: ten decisions on V0 to V9
  function automatic int convert(input real vin, input bit slow);
    real v, gain[2], dac[2], offset[2], beta[2];
    int  d, sum;

    // index 1 is set B
    for (int set_b = 0; set_b < 2; set_b++) begin
      gain[set_b]   = interstage_gain(slow, set_b);
      dac[set_b]    = dac_gain(slow, set_b);
      offset[set_b] = vos_mv * 1.0e-3 / beta_amplify(set_b);
      beta[set_b]   = beta_amplify(set_b);
    end

    v   = hold(vin, slow);
    sum = 0;
    for (int i = 1; i <= BITS; i++) begin
      d    = decide(v);
      sum += d * (1 << (BITS - i));
      // V1 comes from set B, V2 from set A, and so on
      if (i < BITS)
        v = unsettled(v, amplified(v, d, gain[i % 2], dac[i % 2], offset[i % 2], beta[i % 2], slow), slow);
    end
    return code_of_sum(sum);
  endfunction

endpackage
