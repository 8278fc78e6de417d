* sensorcyclicadc analog core, every block of the converter but the sequencer
.subckt adc_core vdd vss vinp vinn vrefp vrefn ibias
+ s_a_in s_a_res_s s_a_res_f s_a_sum s_a_ref s_a_d1p s_a_d1n s_a_d2p
+ s_a_d2n s_b_res_s s_b_sum s_b_ref s_b_d1p s_b_d1n s_b_d2p s_b_d2n
+ s_strobe_odd s_strobe_even s_cm_p1 s_cm_p2 s_cm_init s_bias_slow
+ comp_hi comp_lo

* phases
Xphase vdd vss
+ s_a_in s_a_res_s s_a_res_f s_a_sum s_a_ref s_a_d1p s_a_d1n s_a_d2p
+ s_a_d2n s_b_res_s s_b_sum s_b_ref s_b_d1p s_b_d1n s_b_d2p s_b_d2n
+ s_strobe_odd s_strobe_even s_cm_p1 s_cm_p2 s_cm_init s_bias_slow
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b a_sum a_sum_b
+ a_ref a_ref_b a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b
+ a_d2n a_d2n_b b_res_s b_res_s_b b_sum b_sum_b b_ref b_ref_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ strobe strobe_b cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b
+ bias_slow bias_slow_b
+ phase_driver

* references
Xladder vrefp vrefn vth_hi vcm vth_lo vss ref_ladder

* OTA, its CMFB and bias
Xbias vdd vss ibias bias_slow bias_slow_b vbp vcp vcn vrz bias
* sump carries the feedback from outp, so it goes to the inverting input
Xota vdd vss sumn sump outp outn vbp vcp vcn vrz ctl vpref ota
Xcmfb vdd vss outp outn vcm ctl vpref ibias cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b cmfb

* bootstraps, one for each source node and phase
Xboot_in_p vdd vss a_in a_in_b vinp g_in_p bootstrap
Xboot_in_n vdd vss a_in a_in_b vinn g_in_n bootstrap
Xboot_ras_p vdd vss a_res_s a_res_s_b outp g_ras_p bootstrap
Xboot_ras_n vdd vss a_res_s a_res_s_b outn g_ras_n bootstrap
Xboot_raf_p vdd vss a_res_f a_res_f_b outp g_raf_p bootstrap
Xboot_raf_n vdd vss a_res_f a_res_f_b outn g_raf_n bootstrap
Xboot_rbs_p vdd vss b_res_s b_res_s_b outp g_rbs_p bootstrap
Xboot_rbs_n vdd vss b_res_s b_res_s_b outn g_rbs_n bootstrap

* MDAC
Xswitches vdd vss vinp vinn outp outn sump sumn vrefp vrefn
+ sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n sb_p cb1_p cb2_p sb_n cb1_n cb2_n
+ g_in_p g_in_n g_ras_p g_ras_n g_raf_p g_raf_n g_rbs_p g_rbs_n
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b b_res_s b_res_s_b
+ a_sum a_sum_b a_ref a_ref_b b_sum b_sum_b b_ref b_ref_b
+ a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b a_d2n a_d2n_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ mdac_switches
Xcaps vss sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n
+ sb_p cb1_p cb2_p outp sb_n cb1_n cb2_n outn
+ mdac_caps

* comparators at +Vref/4 and -Vref/4
Xcomp_hi vdd vss outp outn vth_hi vth_lo strobe comp_hi comp_hi_b comparator
Xcomp_lo vdd vss outp outn vth_lo vth_hi strobe comp_lo comp_lo_b comparator

* supply decoupling
* The strobe and the phase drivers draw their edge currents from here rather than
* through the supply pin, which keeps vdd within a few mV at every edge. Without it
* ngspice stopped at strobe edges with the step too small on vdd.
XCdec1 vdd vss cap_cmim w=40u l=40u
XCdec2 vdd vss cap_cmim w=40u l=40u
XCdec3 vdd vss cap_cmim w=40u l=40u
XCdec4 vdd vss cap_cmim w=40u l=40u

* wire loads toward the sequencer and along the residue bus
Xw_comp_hi comp_hi vss cparasitic c=8f
Xw_comp_lo comp_lo vss cparasitic c=8f
Xw_outp outp vss cparasitic c=10f
Xw_outn outn vss cparasitic c=10f
Xw_sump sump vss cparasitic c=6f
Xw_sumn sumn vss cparasitic c=6f
.ends adc_core
