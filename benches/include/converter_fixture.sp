* converter fixture: bench sources, the sequencer and the analog core
* needs .params slow, tclk, t_release, t_reset_low and t_reset_high, and the input
* sources (vinp and vinn through their source resistance) from the deck
.include circuits/adc_core.sp

.include benches/include/core_supplies.sp

* clock, reset and speed pin
Vclk clk_source 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd} {t_reset_low} {vdd}
+ {t_reset_low + 1n} 0 {t_reset_high} 0 {t_reset_high + 1n} {vdd})
Rrst rst_source rst_n 50
Vslow slow_source 0 pwl(0 0 {t_ramp} {slow*vdd})
Rslow slow_source slow_pin 50

* sequencer, synthesised from rtl/sequencer.sv into XSPICE gates and flip-flops
* (build/rtl/sequencer_gates.sp, made by make rtl)
.include build/rtl/sequencer_gates.sp
Ain [clk rst_n slow_pin comp_hi comp_lo] [dclk drst dslow dhi dlo] to_logic
* one threshold, so no edge passes through the unknown state and clocks a flop twice
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
Xseq dclk drst dslow dhi dlo
+ q_a_in q_a_res_s q_a_res_f q_a_sum q_a_ref q_a_d1p q_a_d1n q_a_d2p q_a_d2n
+ q_b_res_s q_b_sum q_b_ref q_b_d1p q_b_d1n q_b_d2p q_b_d2n
+ q_strobe_odd q_strobe_even q_cm_p1 q_cm_p2 q_cm_init q_bias_slow
+ q_d0 q_d1 q_d2 q_d3 q_d4 q_d5 q_d6 q_d7 q_d8 q_d9 q_valid q_track sequencer_gates

* sequencer outputs, as its output stage drives them
Aout [q_a_in q_a_res_s q_a_res_f q_a_sum q_a_ref q_a_d1p q_a_d1n q_a_d2p q_a_d2n
+ q_b_res_s q_b_sum q_b_ref q_b_d1p q_b_d1n q_b_d2p q_b_d2n
+ q_strobe_odd q_strobe_even q_cm_p1 q_cm_p2 q_cm_init q_bias_slow]
+ [s_a_in s_a_res_s s_a_res_f s_a_sum s_a_ref s_a_d1p s_a_d1n s_a_d2p s_a_d2n
+ s_b_res_s s_b_sum s_b_ref s_b_d1p s_b_d1n s_b_d2p s_b_d2n
+ s_strobe_odd s_strobe_even s_cm_p1 s_cm_p2 s_cm_init s_bias_slow] to_analog
Abits [q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_valid q_track]
+ [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid track] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

Xcore vdd 0 vinp vinn vrefp vrefn ibias
+ s_a_in s_a_res_s s_a_res_f s_a_sum s_a_ref s_a_d1p s_a_d1n s_a_d2p
+ s_a_d2n s_b_res_s s_b_sum s_b_ref s_b_d1p s_b_d1n s_b_d2p s_b_d2n
+ s_strobe_odd s_strobe_even s_cm_p1 s_cm_p2 s_cm_init s_bias_slow
+ comp_hi comp_lo
+ adc_core
