* phase driver, sequencer bridges to switch gates
.subckt phase_driver vdd vss
+ s_a_in s_a_res_s s_a_res_f s_a_sum s_a_ref s_a_d1p s_a_d1n s_a_d2p
+ s_a_d2n s_b_res_s s_b_sum s_b_ref s_b_d1p s_b_d1n s_b_d2p s_b_d2n
+ s_strobe_odd s_strobe_even s_cm_p1 s_cm_p2 s_cm_init s_bias_slow
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b a_sum a_sum_b
+ a_ref a_ref_b a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b
+ a_d2n a_d2n_b b_res_s b_res_s_b b_sum b_sum_b b_ref b_ref_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ strobe strobe_b cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b
+ bias_slow bias_slow_b

* two inverters a channel, so both senses leave with one cell delay of skew
Xa_in_1 a_in_b s_a_in vdd vss sg13g2_inv_2
Xa_in_2 a_in a_in_b vdd vss sg13g2_inv_2
Xa_res_s_1 a_res_s_b s_a_res_s vdd vss sg13g2_inv_2
Xa_res_s_2 a_res_s a_res_s_b vdd vss sg13g2_inv_2
Xa_res_f_1 a_res_f_b s_a_res_f vdd vss sg13g2_inv_2
Xa_res_f_2 a_res_f a_res_f_b vdd vss sg13g2_inv_2
Xa_sum_1 a_sum_b s_a_sum vdd vss sg13g2_inv_2
Xa_sum_2 a_sum a_sum_b vdd vss sg13g2_inv_2
Xa_ref_1 a_ref_b s_a_ref vdd vss sg13g2_inv_2
Xa_ref_2 a_ref a_ref_b vdd vss sg13g2_inv_2
Xa_d1p_1 a_d1p_b s_a_d1p vdd vss sg13g2_inv_2
Xa_d1p_2 a_d1p a_d1p_b vdd vss sg13g2_inv_2
Xa_d1n_1 a_d1n_b s_a_d1n vdd vss sg13g2_inv_2
Xa_d1n_2 a_d1n a_d1n_b vdd vss sg13g2_inv_2
Xa_d2p_1 a_d2p_b s_a_d2p vdd vss sg13g2_inv_2
Xa_d2p_2 a_d2p a_d2p_b vdd vss sg13g2_inv_2
Xa_d2n_1 a_d2n_b s_a_d2n vdd vss sg13g2_inv_2
Xa_d2n_2 a_d2n a_d2n_b vdd vss sg13g2_inv_2

* strobe of odd and even slots, merged here because a slot is eleven half-clocks
Xstrobe_1 strobe_b s_strobe_odd s_strobe_even vdd vss sg13g2_nor2_2
Xstrobe_2 strobe strobe_b vdd vss sg13g2_inv_4

Xb_res_s_1 b_res_s_b s_b_res_s vdd vss sg13g2_inv_2
Xb_res_s_2 b_res_s b_res_s_b vdd vss sg13g2_inv_2
Xb_sum_1 b_sum_b s_b_sum vdd vss sg13g2_inv_2
Xb_sum_2 b_sum b_sum_b vdd vss sg13g2_inv_2
Xb_ref_1 b_ref_b s_b_ref vdd vss sg13g2_inv_2
Xb_ref_2 b_ref b_ref_b vdd vss sg13g2_inv_2
Xb_d1p_1 b_d1p_b s_b_d1p vdd vss sg13g2_inv_2
Xb_d1p_2 b_d1p b_d1p_b vdd vss sg13g2_inv_2
Xb_d1n_1 b_d1n_b s_b_d1n vdd vss sg13g2_inv_2
Xb_d1n_2 b_d1n b_d1n_b vdd vss sg13g2_inv_2
Xb_d2p_1 b_d2p_b s_b_d2p vdd vss sg13g2_inv_2
Xb_d2p_2 b_d2p b_d2p_b vdd vss sg13g2_inv_2
Xb_d2n_1 b_d2n_b s_b_d2n vdd vss sg13g2_inv_2
Xb_d2n_2 b_d2n b_d2n_b vdd vss sg13g2_inv_2
Xcm_p1_1 cm_p1_b s_cm_p1 vdd vss sg13g2_inv_2
Xcm_p1_2 cm_p1 cm_p1_b vdd vss sg13g2_inv_2
Xcm_p2_1 cm_p2_b s_cm_p2 vdd vss sg13g2_inv_2
Xcm_p2_2 cm_p2 cm_p2_b vdd vss sg13g2_inv_2
Xcm_init_1 cm_init_b s_cm_init vdd vss sg13g2_inv_2
Xcm_init_2 cm_init cm_init_b vdd vss sg13g2_inv_2
Xbias_slow_1 bias_slow_b s_bias_slow vdd vss sg13g2_inv_2
Xbias_slow_2 bias_slow bias_slow_b vdd vss sg13g2_inv_2

* wire loads, about 40 um of Metal2 to each switch row
Xw_a_in a_in vss cparasitic c=4f
Xw_a_in_b a_in_b vss cparasitic c=4f
Xw_a_res_s a_res_s vss cparasitic c=4f
Xw_a_res_s_b a_res_s_b vss cparasitic c=4f
Xw_a_res_f a_res_f vss cparasitic c=4f
Xw_a_res_f_b a_res_f_b vss cparasitic c=4f
Xw_a_sum a_sum vss cparasitic c=4f
Xw_a_sum_b a_sum_b vss cparasitic c=4f
Xw_a_ref a_ref vss cparasitic c=4f
Xw_a_ref_b a_ref_b vss cparasitic c=4f
Xw_a_d1p a_d1p vss cparasitic c=4f
Xw_a_d1p_b a_d1p_b vss cparasitic c=4f
Xw_a_d1n a_d1n vss cparasitic c=4f
Xw_a_d1n_b a_d1n_b vss cparasitic c=4f
Xw_a_d2p a_d2p vss cparasitic c=4f
Xw_a_d2p_b a_d2p_b vss cparasitic c=4f
Xw_a_d2n a_d2n vss cparasitic c=4f
Xw_a_d2n_b a_d2n_b vss cparasitic c=4f
Xw_b_res_s b_res_s vss cparasitic c=4f
Xw_b_res_s_b b_res_s_b vss cparasitic c=4f
Xw_b_sum b_sum vss cparasitic c=4f
Xw_b_sum_b b_sum_b vss cparasitic c=4f
Xw_b_ref b_ref vss cparasitic c=4f
Xw_b_ref_b b_ref_b vss cparasitic c=4f
Xw_b_d1p b_d1p vss cparasitic c=4f
Xw_b_d1p_b b_d1p_b vss cparasitic c=4f
Xw_b_d1n b_d1n vss cparasitic c=4f
Xw_b_d1n_b b_d1n_b vss cparasitic c=4f
Xw_b_d2p b_d2p vss cparasitic c=4f
Xw_b_d2p_b b_d2p_b vss cparasitic c=4f
Xw_b_d2n b_d2n vss cparasitic c=4f
Xw_b_d2n_b b_d2n_b vss cparasitic c=4f
Xw_strobe strobe vss cparasitic c=4f
Xw_strobe_b strobe_b vss cparasitic c=4f
Xw_cm_p1 cm_p1 vss cparasitic c=4f
Xw_cm_p1_b cm_p1_b vss cparasitic c=4f
Xw_cm_p2 cm_p2 vss cparasitic c=4f
Xw_cm_p2_b cm_p2_b vss cparasitic c=4f
Xw_cm_init cm_init vss cparasitic c=4f
Xw_cm_init_b cm_init_b vss cparasitic c=4f
Xw_bias_slow bias_slow vss cparasitic c=4f
Xw_bias_slow_b bias_slow_b vss cparasitic c=4f
.ends phase_driver
