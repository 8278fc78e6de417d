OTA first-stage common-mode loop: closed-loop poles in the MDAC amplify phase
.param slow=0

* supplies and references, each through a source impedance. Both references carry the
* same AC stimulus, so their common mode moves and their difference does not. Through set
* A's Cs it moves the summing nodes and the input pair's tail, and through the ladder vcm.
Vdd vdd 0 {vdd}
Vrefp vrefp_s 0 dc 0.9 ac 1
Rrefp vrefp_s vrefp 50
Vrefn vrefn_s 0 dc 0.3 ac 1
Rrefn vrefn_s vrefn 50
Vvin vin_s 0 0.6
Rvinp vin_s vinp 100
Rvinn vin_s vinn 100
Ibias vdd ibias 10u

* phases held in the amplify state: set A amplifies with d = 0, set B samples the output
Vhi hi_s 0 {vdd}
Vslow slow_s 0 {slow*vdd}
Ra_sum hi_s s_a_sum 100
Ra_res_f hi_s s_a_res_f 100
Ra_d1p hi_s s_a_d1p 100
Ra_d2n hi_s s_a_d2n 100
Rb_ref hi_s s_b_ref 100
Rb_res_s hi_s s_b_res_s 100
Rcm_p2 hi_s s_cm_p2 100
Rbias_slow slow_s s_bias_slow 100
Xdrv vdd 0
+ 0 0 s_a_res_f s_a_sum 0 s_a_d1p 0 0
+ s_a_d2n s_b_res_s 0 s_b_ref 0 0 0 0
+ 0 0 0 s_cm_p2 0 s_bias_slow
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b a_sum a_sum_b
+ a_ref a_ref_b a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b
+ a_d2n a_d2n_b b_res_s b_res_s_b b_sum b_sum_b b_ref b_ref_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ strobe strobe_b cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b
+ bias_slow bias_slow_b phase_driver

* Bootstrapped gates held at the residue level plus 0.92 VDD, the Vgs that a bootstrap cell
* gives a closed switch after charge sharing (a transient of circuits/bootstrap.sp with its
* pass devices: 0.908 to 0.929 VDD at 0.6 V, tt, ss_cold, ss_hot and ff_hot, see
* doc/notes/bootstrap-closed-vgs.md). Open ones sit at vss.
Vboot boot 0 {0.6+0.92*vdd}
Rg_raf_p boot g_raf_p 100
Rg_raf_n boot g_raf_n 100
Rg_rbs_p boot g_rbs_p 100
Rg_rbs_n boot g_rbs_n 100

* MDAC network
Xsw vdd 0 vinp vinn outp outn sump sumn vrefp vrefn
+ sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n sb_p cb1_p cb2_p sb_n cb1_n cb2_n
+ 0 0 0 0 g_raf_p g_raf_n g_rbs_p g_rbs_n
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b b_res_s b_res_s_b
+ a_sum a_sum_b a_ref a_ref_b b_sum b_sum_b b_ref b_ref_b
+ a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b a_d2n a_d2n_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b mdac_switches
Xcaps 0 sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n
+ sb_p cb1_p cb2_p outp sb_n cb1_n cb2_n outn mdac_caps

* summing-node parasitic beyond the switches, caps and OTA gates
XWsump sump 0 cparasitic c=15f
XWsumn sumn 0 cparasitic c=15f

* comparators in reset and the ladder that feeds them and the CMFB
Xladder vrefp vrefn vth_hi vcm vth_lo 0 ref_ladder
Xcomp_hi vdd 0 outp outn vth_hi vth_lo strobe q_hi qb_hi comparator
Xcomp_lo vdd 0 outp outn vth_lo vth_hi strobe q_lo qb_lo comparator

* amplifier under test, the MDAC loop closed: sump carries the feedback from outp, so it
* drives the inverting input
Xbias vdd 0 ibias bias_slow bias_slow_b vbp vcp vcn vrz bias
Xota vdd 0 sumn sump outp outn vbp vcp vcn vrz ctl vpref ota
Xcmfb vdd 0 outp outn vcm ctl vpref ibias cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b cmfb

* Instrumentation, open above a few Hz. The inductors give the floating summing nodes
* their DC level, and the servo holds ctl where the settled refresh would put it.
Lsum_p sump vrefn 1e12
Lsum_n sumn vrefn 1e12
Eservo servo 0 vol='v(vpref) + 0.5*tanh(20*((v(outp)+v(outn))/2 - v(vcm)))'
Lservo servo ctl 1e12

* The loop lies inside the extracted OTA and cannot be broken there, so the post step fits
* the common poles of four responses to the stimulus and judges the least damped one.
.control
save v(xota.o1p) v(xota.o1n) v(xota.vl) v(vpref) v(outp) v(outn)
op
ac dec 40 1e3 1e9
let o1_cm = (v(xota.o1p)+v(xota.o1n))/2
let out_cm = (v(outp)+v(outn))/2
wrdata cm_ac.txt o1_cm out_cm v(xota.vl) v(vpref)
.endc
.end
