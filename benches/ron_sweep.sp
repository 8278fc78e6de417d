ron_sweep: on-resistance of the bootstrapped residue switches over the output range
.param slow=0

* Method. A bootstrap only holds its gate while it is clocked, so a DC sweep cannot be used.
* The cells charge for 32 clocks with their phases low, then close, and the output is
* ramped slowly from 0.3 to 0.9 V in 10 us. Two identical copies of the network run from
* the same ramp and phases, and only copy a gets a 5 uA test current into the signal
* plates. The difference of the plate voltages between the copies, divided by the current,
* is the on-resistance, and the ramp current into the capacitors and every leakage cancel.

.param ramp_start=1.5u
.param ramp_time=10u
.param test_current=5u
.csparam test_current={test_current} ramp_start={ramp_start} ramp_time={ramp_time}

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp_source vrefp_source 0 0.9
Rrefp vrefp_source vrefp 10
Vrefn_source vrefn_source 0 0.3
Rrefn vrefn_source vrefn 10
Vcm_source cm_source 0 0.6

* residue ramp, a stand-in for the OTA output, on both sides
Vramp ramp 0 pwl(0 0.3 {ramp_start} 0.3 {ramp_start+ramp_time} 0.9 {ramp_start+ramp_time+0.5u} 0.9)
Rout_p ramp outp 10
Rout_n ramp outn 10

* phases, residue switches of set A closed after the charge wait, summing plates on vrefn
Vres res_source 0 pwl(0 0 1.28u 0 {1.28u+1n} {vdd})
Rres_s res_source s_a_res_s 100
Rres_f res_source s_a_res_f 100
Ra_ref vdd s_a_ref 100
Rb_ref vdd s_b_ref 100

Xphase vdd vss
+ vss s_a_res_s s_a_res_f vss s_a_ref vss vss vss
+ vss vss vss s_b_ref vss vss vss vss
+ vss vss vss vss vss vss
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b a_sum a_sum_b
+ a_ref a_ref_b a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b
+ a_d2n a_d2n_b b_res_s b_res_s_b b_sum b_sum_b b_ref b_ref_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ strobe strobe_b cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b
+ bias_slow bias_slow_b
+ phase_driver

* input pins and summing nodes parked
Rin_p cm_source vinp 1k
Rin_n cm_source vinn 1k
Rsum_p vrefn_source sump 10k
Rsum_n vrefn_source sumn 10k

* copy a, with the test current
Xboot_ras_a vdd vss a_res_s a_res_s_b outp g_ras_a bootstrap
Xboot_raf_a vdd vss a_res_f a_res_f_b outp g_raf_a bootstrap
Xswitches_a vdd vss vinp vinn outp outn sump sumn vrefp vrefn
+ sa_p_a ca1_p_a ca2_p_a fa_p_a sa_n_a ca1_n_a ca2_n_a fa_n_a
+ sb_p_a cb1_p_a cb2_p_a sb_n_a cb1_n_a cb2_n_a
+ vss vss g_ras_a vss g_raf_a vss vss vss
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b b_res_s b_res_s_b
+ a_sum a_sum_b a_ref a_ref_b b_sum b_sum_b b_ref b_ref_b
+ a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b a_d2n a_d2n_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ mdac_switches
Xcaps_a vss sa_p_a ca1_p_a ca2_p_a fa_p_a sa_n_a ca1_n_a ca2_n_a fa_n_a
+ sb_p_a cb1_p_a cb2_p_a outp sb_n_a cb1_n_a cb2_n_a outn
+ mdac_caps
* test currents, instrumentation, returned through the switches into the ramp source
Itest_f 0 fa_p_a {test_current}
Itest_s 0 ca1_p_a {test_current}

* copy b, reference
Xboot_ras_b vdd vss a_res_s a_res_s_b outp g_ras_b bootstrap
Xboot_raf_b vdd vss a_res_f a_res_f_b outp g_raf_b bootstrap
Xswitches_b vdd vss vinp vinn outp outn sump sumn vrefp vrefn
+ sa_p_b ca1_p_b ca2_p_b fa_p_b sa_n_b ca1_n_b ca2_n_b fa_n_b
+ sb_p_b cb1_p_b cb2_p_b sb_n_b cb1_n_b cb2_n_b
+ vss vss g_ras_b vss g_raf_b vss vss vss
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b b_res_s b_res_s_b
+ a_sum a_sum_b a_ref a_ref_b b_sum b_sum_b b_ref b_ref_b
+ a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b a_d2n a_d2n_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ mdac_switches
Xcaps_b vss sa_p_b ca1_p_b ca2_p_b fa_p_b sa_n_b ca1_n_b ca2_n_b fa_n_b
+ sb_p_b cb1_p_b cb2_p_b outp sb_n_b cb1_n_b cb2_n_b outn
+ mdac_caps

.save v(outp) v(fa_p_a) v(fa_p_b) v(ca1_p_a) v(ca1_p_b)

.control
tran 1n 12u 0 20n

* Cf device (0.6 um) and one Cs half (0.3 um), at 13 points from 0.3 to 0.9 V
let ron_cf = 0
let ron_cs = 0
let k = 0
while k < 13
  let t_point = ramp_start + k*ramp_time/12
  meas tran vcf_a find v(fa_p_a) at=$&t_point > /dev/null
  meas tran vcf_b find v(fa_p_b) at=$&t_point > /dev/null
  meas tran vcs_a find v(ca1_p_a) at=$&t_point > /dev/null
  meas tran vcs_b find v(ca1_p_b) at=$&t_point > /dev/null
  meas tran vout find v(outp) at=$&t_point > /dev/null
  let r_cf = (vcf_a - vcf_b)/test_current
  let r_cs = (vcs_a - vcs_b)/test_current
  echo "vout $&vout ron_cf_ohm $&r_cf ron_cs_ohm $&r_cs"
  let ron_cf = ron_cf + (r_cf - ron_cf)*(r_cf gt ron_cf)
  let ron_cs = ron_cs + (r_cs - ron_cs)*(r_cs gt ron_cs)
  let k = k + 1
end
let ron_max_kohm = ron_cf/1k
let ron_half_max_kohm = ron_cs/1k
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_half_max_kohm = $&ron_half_max_kohm"
.endc

.end
