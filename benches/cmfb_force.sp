CMFB start from output common modes forced near both rails
.param slow=0
.param scale={1+7*slow}

* supplies and references, each through a source impedance
Vdd vdd 0 {vdd}
Vrefp vrefp_s 0 0.9
Rrefp vrefp_s vrefp 50
Vrefn vrefn_s 0 0.3
Rrefn vrefn_s vrefn 50
Vvin vin_s 0 0.6
Rvinp vin_s vinp 100
Rvinn vin_s vinn 100
Ibias vdd ibias 10u

* Phases of the power-up wait, 1 ns edges. Set B ties the summing nodes to vrefn, set A
* holds its summing plates on vrefn and its Cs halves on the DAC at d = 0, and every
* bootstrapped switch is open with its gate at vss. The sequencer leaves this state after
* four clocks, and here it is held through the run, so the CMFB alone brings the outputs
* back from the rails. cm_init falls at the end of the wait, 42 clocks before the
* sequencer lets it fall, so the common mode at 2 us is the switched-capacitor loop's
* own, which is the harder case. The sequencer's first refresh comes at the start of
* slot 3, after the measurement.
Vinit s_cm_init_s 0 pwl(0 {vdd} {1.28u*scale} {vdd} {1.28u*scale+1n} 0)
Rcm_init s_cm_init_s s_cm_init 100
Vhi hi_s 0 {vdd}
Ra_ref hi_s s_a_ref 100
Ra_d1p hi_s s_a_d1p 100
Ra_d2n hi_s s_a_d2n 100
Rb_sum hi_s s_b_sum 100
Rb_ref hi_s s_b_ref 100
Rcm_p1 hi_s s_cm_p1 100
Vslow slow_s 0 {slow*vdd}
Rbias_slow slow_s s_bias_slow 100
Xdrv vdd 0
+ 0 0 0 0 s_a_ref s_a_d1p 0 0
+ s_a_d2n 0 s_b_sum s_b_ref 0 0 0 0
+ 0 0 s_cm_p1 0 s_cm_init s_bias_slow
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b a_sum a_sum_b
+ a_ref a_ref_b a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b
+ a_d2n a_d2n_b b_res_s b_res_s_b b_sum b_sum_b b_ref b_ref_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ strobe strobe_b cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b
+ bias_slow bias_slow_b phase_driver

* shared bias, references and ladder
Xbias vdd 0 ibias bias_slow bias_slow_b vbp vcp vcn vrz bias
Xladder vrefp vrefn vth_hi vcm vth_lo 0 ref_ladder

* start near 0 V
Xsw_low vdd 0 vinp vinn outp_low outn_low sump_low sumn_low vrefp vrefn
+ sa_p_low ca1_p_low ca2_p_low fa_p_low sa_n_low ca1_n_low ca2_n_low fa_n_low sb_p_low cb1_p_low cb2_p_low sb_n_low cb1_n_low cb2_n_low
+ 0 0 0 0 0 0 0 0
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b b_res_s b_res_s_b
+ a_sum a_sum_b a_ref a_ref_b b_sum b_sum_b b_ref b_ref_b
+ a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b a_d2n a_d2n_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b mdac_switches
Xcaps_low 0 sa_p_low ca1_p_low ca2_p_low fa_p_low sa_n_low ca1_n_low ca2_n_low fa_n_low
+ sb_p_low cb1_p_low cb2_p_low outp_low sb_n_low cb1_n_low cb2_n_low outn_low mdac_caps
XWsump_low sump_low 0 cparasitic c=15f
XWsumn_low sumn_low 0 cparasitic c=15f
Xcomp_hi_low vdd 0 outp_low outn_low vth_hi vth_lo strobe q_hi_low qb_hi_low comparator
Xcomp_lo_low vdd 0 outp_low outn_low vth_lo vth_hi strobe q_lo_low qb_lo_low comparator
Xota_low vdd 0 sumn_low sump_low outp_low outn_low vbp vcp vcn vrz ctl_low vpref_low ota
Xcmfb_low vdd 0 outp_low outn_low vcm ctl_low vpref_low ibias cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b cmfb

* start near VDD, same loop
Xsw_high vdd 0 vinp vinn outp_high outn_high sump_high sumn_high vrefp vrefn
+ sa_p_high ca1_p_high ca2_p_high fa_p_high sa_n_high ca1_n_high ca2_n_high fa_n_high sb_p_high cb1_p_high cb2_p_high sb_n_high cb1_n_high cb2_n_high
+ 0 0 0 0 0 0 0 0
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b b_res_s b_res_s_b
+ a_sum a_sum_b a_ref a_ref_b b_sum b_sum_b b_ref b_ref_b
+ a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b a_d2n a_d2n_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b mdac_switches
Xcaps_high 0 sa_p_high ca1_p_high ca2_p_high fa_p_high sa_n_high ca1_n_high ca2_n_high fa_n_high
+ sb_p_high cb1_p_high cb2_p_high outp_high sb_n_high cb1_n_high cb2_n_high outn_high mdac_caps
XWsump_high sump_high 0 cparasitic c=15f
XWsumn_high sumn_high 0 cparasitic c=15f
Xcomp_hi_high vdd 0 outp_high outn_high vth_hi vth_lo strobe q_hi_high qb_hi_high comparator
Xcomp_lo_high vdd 0 outp_high outn_high vth_lo vth_hi strobe q_lo_high qb_lo_high comparator
Xota_high vdd 0 sumn_high sump_high outp_high outn_high vbp vcp vcn vrz ctl_high vpref_high ota
Xcmfb_high vdd 0 outp_high outn_high vcm ctl_high vpref_high ibias cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b cmfb

* Outputs forced for the operating point and released at t = 0
.ic v(outp_low)=0.05 v(outn_low)=0.05 v(outp_high)={vdd-0.05} v(outn_high)={vdd-0.05}

* The slow speed stretches every phase eight times, and the step bound with it.
.tran {scale*1n} {2.05u*scale}
.save v(outp_low) v(outn_low) v(outp_high) v(outn_high) v(vcm)
.meas tran low_cm find par('abs((v(outp_low)+v(outn_low))/2 - v(vcm))') at={2u*scale}
.meas tran high_cm find par('abs((v(outp_high)+v(outn_high))/2 - v(vcm))') at={2u*scale}
.meas tran cm_error_mv param='1000*max(low_cm, high_cm)'
.end
