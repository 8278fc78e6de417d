* MDAC cycles on the whole core: track, hold slot, amplify slot of set B with a
* stretched amplify. The wrapper supplies the phase sources p_*, the input sources
* vinp_source and vinn_source, and .params t_step, t_max and t_stop. It also includes
* benches/include/start_phases.sp with hc on the wait's grid, whose sources the phase
* sources continue in series. Writes mdac.txt.

* supply, references and bias, ramped up from zero
.param t_ramp=50n
Vdd vdd_source 0 pwl(0 0 {t_ramp} {vdd})
Rdd vdd_source vdd 1
Vrefp vrefp_source 0 pwl(0 0 {t_ramp} 0.9)
Rrefp vrefp_source vrefp 20
Vrefn vrefn_source 0 pwl(0 0 {t_ramp} 0.3)
Rrefn vrefn_source vrefn 20
Ibias vdd_source ibias 10u
Rbias_out vdd_source ibias 20meg

* input through the multiplexer output impedance
Rinp vinp_source vinp 1k
Rinn vinn_source vinn 1k

* phases as the sequencer's output stage drives them
Ra_in p_a_in s_a_in 100
Ra_res_s p_a_res_s s_a_res_s 100
Ra_res_f p_a_res_f s_a_res_f 100
Ra_sum p_a_sum s_a_sum 100
Ra_ref p_a_ref s_a_ref 100
Ra_d1p p_a_d1p s_a_d1p 100
Ra_d1n p_a_d1n s_a_d1n 100
Ra_d2p p_a_d2p s_a_d2p 100
Ra_d2n p_a_d2n s_a_d2n 100
Rb_res_s p_b_res_s s_b_res_s 100
Rb_sum p_b_sum s_b_sum 100
Rb_ref p_b_ref s_b_ref 100
Rb_d1p p_b_d1p s_b_d1p 100
Rb_d1n p_b_d1n s_b_d1n 100
Rb_d2p p_b_d2p s_b_d2p 100
Rb_d2n p_b_d2n s_b_d2n 100
Rstrobe_odd p_strobe_odd s_strobe_odd 100
Rstrobe_even p_strobe_even s_strobe_even 100
Rcm_p1 p_cm_p1 s_cm_p1 100
Rcm_p2 p_cm_p2 s_cm_p2 100
Rcm_init p_cm_init s_cm_init 100
Rbias_slow p_bias_slow s_bias_slow 100

* comparators load the residue and strobe as in a conversion, and their outputs
* drive the sequencer's input capacitance, which adc_core carries as wire load
Xcore vdd 0 vinp vinn vrefp vrefn ibias
+ s_a_in s_a_res_s s_a_res_f s_a_sum s_a_ref s_a_d1p s_a_d1n s_a_d2p
+ s_a_d2n s_b_res_s s_b_sum s_b_ref s_b_d1p s_b_d1n s_b_d2p s_b_d2n
+ s_strobe_odd s_strobe_even s_cm_p1 s_cm_p2 s_cm_init s_bias_slow
+ comp_hi comp_lo
+ adc_core

.save v(xcore.outp) v(xcore.outn)
.tran {t_step} {t_stop} 0 {t_max} uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata mdac.txt v(xcore.outp) v(xcore.outn)
.endc
