common-mode loop through the switched-capacitor CMFB, MDAC in the amplify phase
.param slow=0
.param refresh=0

* blocks around the CMFB, for configurations that list the CMFB alone
.include circuits/phase_driver.sp
.include circuits/mdac_switches.sp
.include circuits/mdac_caps.sp
.include circuits/ref_ladder.sp
.include circuits/comparator.sp
.include circuits/bias.sp
.include circuits/ota.sp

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

* Phases held in the amplify state, set A amplifying with d = 0 and set B sampling the
* output. The refresh capacitors sit on vcm and vpref (refresh = 0) or across the sense
* capacitors (refresh = 1), each at its settled charge.
Vhi hi_s 0 {vdd}
Vslow slow_s 0 {slow*vdd}
Ra_sum hi_s s_a_sum 100
Ra_res_f hi_s s_a_res_f 100
Ra_d1p hi_s s_a_d1p 100
Ra_d2n hi_s s_a_d2n 100
Rb_ref hi_s s_b_ref 100
Rb_res_s hi_s s_b_res_s 100
Vs_cm_p1 s_cm_p1_s 0 {(1-refresh)*vdd}
Rcm_p1 s_cm_p1_s s_cm_p1 100
Vs_cm_p2 s_cm_p2_s 0 {refresh*vdd}
Rcm_p2 s_cm_p2_s s_cm_p2 100
Rbias_slow slow_s s_bias_slow 100
Xdrv vdd 0
+ 0 0 s_a_res_f s_a_sum 0 s_a_d1p 0 0
+ s_a_d2n s_b_res_s 0 s_b_ref 0 0 0 0
+ 0 0 s_cm_p1 s_cm_p2 0 s_bias_slow
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b a_sum a_sum_b
+ a_ref a_ref_b a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b
+ a_d2n a_d2n_b b_res_s b_res_s_b b_sum b_sum_b b_ref b_ref_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ strobe strobe_b cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b
+ bias_slow bias_slow_b phase_driver

* Bootstrapped gates of the closed residue switches, held at the residue level plus 0.92 VDD.
* That is the Vgs of the bootstrap cell after charge sharing, measured in a 1.2 us transient
* of circuits/bootstrap.sp with vs at 0.6 V and two 0.3 um pass gates on vg (1.104 V at tt,
* 1.003 V at ss_cold, 0.908 VDD at ff_hot, see doc/notes/bootstrap-closed-vgs.md). Open
* switches sit at vss.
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

* amplifier under test
Xbias vdd 0 ibias bias_slow bias_slow_b vbp vcp vcn vrz bias
Xota vdd 0 inp inn outp outn vbp vcp vcn vrz ctl_ota vpref ota
Xcmfb vdd 0 outp outn vcm ctl vpref ibias cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b cmfb

* Loop break on ctl, between the CMFB and the second-stage gates, after Tian
Vdrv ctl brk 0
Vinj ctl_ota brk dc 0 ac 1
Iinj 0 brk dc 0 ac 0
Vsum_p sump inn 0
Vsum_n sumn inp 0

* Instrumentation, open above a few Hz. The inductors give the floating summing nodes
* their DC level, and the servo holds ctl where the settled refresh would put it.
Lsum_p sump vrefn 1e12
Lsum_n sumn vrefn 1e12
Eservo servo 0 vol='v(vpref) + 0.5*tanh(20*((v(outp)+v(outn))/2 - v(vcm)))'
Lservo servo ctl 1e12

.control
save v(brk) v(ctl_ota) i(vdrv) i(vinj) v(outp) v(outn)

* refresh capacitors on vcm and vpref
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
meas ac hold_refresh_low_re find loop_re at=1e3
meas ac hold_refresh_low_db max loop_db from=100 to=1e5
meas ac hold_refresh_unity_hz when loop_db=0 fall=1
meas ac hold_refresh_unity_deg find loop_deg at=hold_refresh_unity_hz
let margin = 180 + hold_refresh_unity_deg
if hold_refresh_low_re > 0
  let margin_fig = margin
else
  echo "hold_refresh common-mode loop is positive at low frequency"
  let margin_fig = -99
end
echo "phase_margin_deg = $&margin_fig"

* refresh capacitors across the sense capacitors
alterparam refresh=1
reset
op
ac dec 20 10 1e9
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 10 1e9
let tv = -ac3.v(brk)/ac3.v(ctl_ota)
let ti = ac4.i(vdrv)/ac4.i(vinj)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_re = real(loop)
meas ac share_refresh_low_re find loop_re at=1e3
meas ac share_refresh_low_db max loop_db from=100 to=1e5
meas ac share_refresh_unity_hz when loop_db=0 fall=1
meas ac share_refresh_unity_deg find loop_deg at=share_refresh_unity_hz
let margin = 180 + share_refresh_unity_deg
if share_refresh_low_re > 0
  let margin_fig = margin
else
  echo "share_refresh common-mode loop is positive at low frequency"
  let margin_fig = -99
end
echo "phase_margin_deg = $&margin_fig"
.endc
.end
