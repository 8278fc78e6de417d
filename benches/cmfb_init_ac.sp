common-mode loop through the CMFB start-up amplifier, power-up wait
.param slow=0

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

* Phases held in the power-up wait. Set B ties the summing nodes to vrefn, set A holds
* its summing plates on vrefn and its Cs halves on the DAC at d = 0, cm_init and cm_p1
* are high, and every bootstrapped switch is open with its gate at vss.
Vhi hi_s 0 {vdd}
Vslow slow_s 0 {slow*vdd}
Ra_ref hi_s s_a_ref 100
Ra_d1p hi_s s_a_d1p 100
Ra_d2n hi_s s_a_d2n 100
Rb_sum hi_s s_b_sum 100
Rb_ref hi_s s_b_ref 100
Rcm_p1 hi_s s_cm_p1 100
Rcm_init hi_s s_cm_init 100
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

* MDAC network
Xsw vdd 0 vinp vinn outp outn sump sumn vrefp vrefn
+ sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n sb_p cb1_p cb2_p sb_n cb1_n cb2_n
+ 0 0 0 0 0 0 0 0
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

* amplifier under test
Xbias vdd 0 ibias bias_slow bias_slow_b vbp vcp vcn vrz bias
Xota vdd 0 sumn sump outp outn vbp vcp vcn vrz ctl_ota vpref ota
Xcmfb vdd 0 outp outn vcm ctl vpref ibias cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b cmfb

* Loop break on ctl, between the CMFB and the second-stage gates, after Tian. The
* start-up amplifier drives ctl at DC, so the break needs no servo.
Vdrv ctl brk 0
Vinj ctl_ota brk dc 0 ac 1
Iinj 0 brk dc 0 ac 0

.control
save v(brk) v(ctl_ota) i(vdrv) i(vinj) v(outp) v(outn)
op
ac dec 20 10 1e9
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 10 1e9
let tv = -ac1.v(brk)/ac1.v(ctl_ota)
let ti = ac2.i(vdrv)/ac2.i(vinj)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_re = real(loop)
meas ac init_low_re find loop_re at=1e3
meas ac init_low_db max loop_db from=100 to=1e5
meas ac init_unity_hz when loop_db=0 fall=1
meas ac init_unity_deg find loop_deg at=init_unity_hz
let margin = 180 + init_unity_deg
if init_low_re > 0
  let margin_fig = margin
else
  echo "init common-mode loop is positive at low frequency"
  let margin_fig = -99
end
echo "phase_margin_deg = $&margin_fig"
.endc
.end
