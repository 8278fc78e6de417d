* MDAC loop with every phase held at a DC level, for AC and noise runs. Set B's DAC
* switches stay open, as they are whenever set B tracks or samples.

* supplies and references, each through a source impedance
Vdd vdd 0 {vdd}
Vrefp vrefp_s 0 0.9
Rrefp vrefp_s vrefp 50
Vrefn vrefn_s 0 0.3
Rrefn vrefn_s vrefn 50
Vvin vin_s 0 0.6
Rvinp vin_s vinp 1k
Rvinn vin_s vinn 1k
Ibias vdd ibias 10u

* phases held at DC through the phase driver, each level a parameter (0 or 1)
Va_in pa_in 0 {a_in*vdd}
Va_res_s pa_res_s 0 {a_res_s*vdd}
Va_res_f pa_res_f 0 {a_res_f*vdd}
Va_sum pa_sum 0 {a_sum*vdd}
Va_ref pa_ref 0 {a_ref*vdd}
Va_d1p pa_d1p 0 {a_d1p*vdd}
Va_d1n pa_d1n 0 {a_d1n*vdd}
Va_d2p pa_d2p 0 {a_d2p*vdd}
Va_d2n pa_d2n 0 {a_d2n*vdd}
Vb_res_s pb_res_s 0 {b_res_s*vdd}
Vb_sum pb_sum 0 {b_sum*vdd}
Vb_ref pb_ref 0 {b_ref*vdd}
Vcm_p1 pcm_p1 0 {vdd}
Vbias_slow pbias_slow 0 {slow*vdd}
Ra_in pa_in s_a_in 100
Ra_res_s pa_res_s s_a_res_s 100
Ra_res_f pa_res_f s_a_res_f 100
Ra_sum pa_sum s_a_sum 100
Ra_ref pa_ref s_a_ref 100
Ra_d1p pa_d1p s_a_d1p 100
Ra_d1n pa_d1n s_a_d1n 100
Ra_d2p pa_d2p s_a_d2p 100
Ra_d2n pa_d2n s_a_d2n 100
Rb_res_s pb_res_s s_b_res_s 100
Rb_sum pb_sum s_b_sum 100
Rb_ref pb_ref s_b_ref 100
Rcm_p1 pcm_p1 s_cm_p1 100
Rbias_slow pbias_slow s_bias_slow 100
Xdrv vdd 0
+ s_a_in s_a_res_s s_a_res_f s_a_sum s_a_ref s_a_d1p s_a_d1n s_a_d2p
+ s_a_d2n s_b_res_s s_b_sum s_b_ref 0 0 0 0
+ 0 0 s_cm_p1 0 0 s_bias_slow
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b a_sum a_sum_b
+ a_ref a_ref_b a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b
+ a_d2n a_d2n_b b_res_s b_res_s_b b_sum b_sum_b b_ref b_ref_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ strobe strobe_b cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b
+ bias_slow bias_slow_b phase_driver

* Instrumentation for the operating point. A closed bootstrapped gate is held at its
* source level plus 0.92 VDD, the Vgs that a bootstrap cell gives a closed switch after
* charge sharing, because a boost capacitor has no DC level of its own. Open ones sit
* at vss. Input and residue both sit at 0.6 V here.
Vg_in g_in 0 {a_in*(0.6+0.92*vdd)}
Vg_ras g_ras 0 {a_res_s*(0.6+0.92*vdd)}
Vg_raf g_raf 0 {a_res_f*(0.6+0.92*vdd)}
Vg_rbs g_rbs 0 {b_res_s*(0.6+0.92*vdd)}
Rg_in_p g_in g_in_p 100
Rg_in_n g_in g_in_n 100
Rg_ras_p g_ras g_ras_p 100
Rg_ras_n g_ras g_ras_n 100
Rg_raf_p g_raf g_raf_p 100
Rg_raf_n g_raf g_raf_n 100
Rg_rbs_p g_rbs g_rbs_p 100
Rg_rbs_n g_rbs g_rbs_n 100

* MDAC network
Xsw vdd 0 vinp vinn outp outn sump sumn vrefp vrefn
+ sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n sb_p cb1_p cb2_p sb_n cb1_n cb2_n
+ g_in_p g_in_n g_ras_p g_ras_n g_raf_p g_raf_n g_rbs_p g_rbs_n
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b b_res_s b_res_s_b
+ a_sum a_sum_b a_ref a_ref_b b_sum b_sum_b b_ref b_ref_b
+ a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b a_d2n a_d2n_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b mdac_switches
Xcaps 0 sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n
+ sb_p cb1_p cb2_p outp sb_n cb1_n cb2_n outn mdac_caps

* wire loads that adc_core places on the residue bus and the summing node
Xw_outp outp 0 cparasitic c=10f
Xw_outn outn 0 cparasitic c=10f
Xw_sump sump 0 cparasitic c=6f
Xw_sumn sumn 0 cparasitic c=6f

* comparators in reset, and the ladder that feeds them and the CMFB
Xladder vrefp vrefn vth_hi vcm vth_lo 0 ref_ladder
Xcomp_hi vdd 0 outp outn vth_hi vth_lo strobe q_hi qb_hi comparator
Xcomp_lo vdd 0 outp outn vth_lo vth_hi strobe q_lo qb_lo comparator
Xw_comp_hi q_hi 0 cparasitic c=8f
Xw_comp_lo q_lo 0 cparasitic c=8f

* amplifier
Xbias vdd 0 ibias bias_slow bias_slow_b vbp vcp vcn vrz bias
Xota vdd 0 inp inn outp outn vbp vcp vcn vrz ctl vpref ota
Xcmfb vdd 0 outp outn vcm ctl vpref ibias cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b cmfb

* Loop break at the OTA inputs. sump carries the feedback from outp, so it drives the
* inverting input inn. The injection sources are 0 V at DC and carry no noise.
Vdrv_p sumn brk_p 0
Vinj_p inp brk_p dc 0 ac 0.5
Vdrv_n sump brk_n 0
Vinj_n inn brk_n dc 0 ac 0.5 180

* Instrumentation for the operating point, open above a few Hz. The inductors give the
* floating summing nodes their DC level, and the servo holds ctl where the settled
* refresh would put it.
Lsum_p sump vrefn 1e12
Lsum_n sumn vrefn 1e12
Eservo servo 0 vol='v(vpref) + 0.5*tanh(20*((v(outp)+v(outn))/2 - v(vcm)))'
Lservo servo ctl 1e12

* Differential voltage that each set holds when its summing plates open, the charge
* on its plates over their sum. Measurement only, these load nothing.
Bheld_a held_a 0 v=wa_cs1*(v(ca1_p)-v(sa_p)-v(ca1_n)+v(sa_n)) + wa_cs2*(v(ca2_p)-v(sa_p)-v(ca2_n)+v(sa_n))
+ + wa_cf*(v(fa_p)-v(sa_p)-v(fa_n)+v(sa_n))
Bheld_b held_b 0 v=wb_cs1*(v(cb1_p)-v(sb_p)-v(cb1_n)+v(sb_n)) + wb_cs2*(v(cb2_p)-v(sb_p)-v(cb2_n)+v(sb_n))
+ + wb_cf*(v(outp)-v(sb_p)-v(outn)+v(sb_n))

* temperature the run is at
Btemp temp_probe 0 v=temper
