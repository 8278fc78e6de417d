OTA first-stage common-mode loop: loop gain and phase margin in the MDAC amplify phase
.param slow=0

* Copy of circuits/ota.sp with the gates of the loads M4p and M4n taken out to the port
* vl_ld, so that the first-stage common-mode loop can be broken between the load diode
* (vl, driven by Mm) and the loads. Keep it equal to circuits/ota.sp in every other line.
* The loop lies wholly inside the OTA, so no configuration's extracted OTA can be broken;
* the copy carries the drawn OTA's wiring as loads instead.
.subckt ota_cmbrk vdd vss inp inn outp outn vbp vcp vcn vrz ctl vpref vl vl_ld

* tail
XMtail tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ 4x the bias diode, 16 uA fast

* input pair, its well on vdd: the body effect lifts the tail node by 10 to 55 mV and
* widens the room for the four stacked devices
XM1p d1p inp tail vdd sg13_lv_pmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ moderate inversion at 8 uA, 17 fF of gate at tt
XM1n d1n inn tail vdd sg13_lv_pmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ moderate inversion at 8 uA, 17 fF of gate at tt

* PMOS cascodes, same well on vdd
XM2p o1p vcp d1p vdd sg13_lv_pmos w=28u l=0.5u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u $ wide for a low Vdsat under the pair
XM2n o1n vcp d1n vdd sg13_lv_pmos w=28u l=0.5u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u $ wide for a low Vdsat under the pair

* NMOS cascodes
XM3p o1p vcn d3p vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ matched to the vcn replica
XM3n o1n vcn d3n vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ matched to the vcn replica

* NMOS loads
XM4p d3p vl_ld vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ 4x the loop diode, long for rout
XM4n d3n vl_ld vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ 4x the loop diode, long for rout

* first-stage common-mode loop
XMsp vpref o1p vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ one M6 finger, sets o1 at its Vgs
XMsn vpref o1n vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ one M6 finger, sets o1 at its Vgs
XMd vpref vpref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ 1/4 of M7, replica gate level
XMm vl vpref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.4 of the diode
XMn vl vl vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 1/4 of the loads

* second stage
XM6p outp o1p vss vss sg13_lv_nmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u $ 1.25 um fingers, whose Vgs lifts o1 for the NMOS cascodes at ff_hot
XM6n outn o1n vss vss sg13_lv_nmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u $ 1.25 um fingers, whose Vgs lifts o1 for the NMOS cascodes at ff_hot
XM7p outp ctl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ 0.18 V of Vsd at 0.9 V out, 1.08 V
XM7n outn ctl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ 0.18 V of Vsd at 0.9 V out, 1.08 V

* Miller compensation
XRzp o1p vrz zp vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ triode, 1.1 to 5.6 times 1/gm2 over corners and speeds
XRzn o1n vrz zn vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ triode, 1.1 to 5.6 times 1/gm2 over corners and speeds
XCcp zp outp cap_cmim w=21.5u l=21.5u $ 0.70 pF, beta GBW above 10.6 MHz at ss, 85 C, with the drawn wiring
XCcn zn outn cap_cmim w=21.5u l=21.5u $ 0.70 pF, beta GBW above 10.6 MHz at ss, 85 C, with the drawn wiring

* wiring of the drawn OTA: each net's whole extracted capacitance (signoff extract, c only),
* taken to vss. On vl it all stays on the diode side of the break.
XWtail tail vss cparasitic c=28f
XWd1p d1p vss cparasitic c=26f
XWd1n d1n vss cparasitic c=29f
XWo1p o1p vss cparasitic c=48f
XWo1n o1n vss cparasitic c=49f
XWd3p d3p vss cparasitic c=35f
XWd3n d3n vss cparasitic c=37f
XWzp zp vss cparasitic c=24f
XWzn zn vss cparasitic c=25f
XWvpref vpref vss cparasitic c=50f
XWvl vl vss cparasitic c=88f
XWoutp outp vss cparasitic c=75f
XWoutn outn vss cparasitic c=78f
.ends ota_cmbrk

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

* amplifier under test
Xbias vdd 0 ibias bias_slow bias_slow_b vbp vcp vcn vrz bias
Xota vdd 0 inp inn outp outn vbp vcp vcn vrz ctl vpref vl brk_ld ota_cmbrk
Xcmfb vdd 0 outp outn vcm ctl vpref ibias cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b cmfb

* The MDAC loop is closed: sump carries the feedback from outp, so it drives the inverting
* input inn.
Vsum_p sump inn 0
Vsum_n sumn inp 0

* First-stage common-mode loop: o1p and o1n drive the sense devices Msp and Msn, whose
* current through the diode Md (vpref) is mirrored by Mm into the diode Mn (vl), which
* biases the loads M4p and M4n. Broken between vl and the load gates, after Tian.
Vdrv vl brk 0
Vinj brk_ld brk dc 0 ac 1
Iinj 0 brk dc 0 ac 0

* Instrumentation, open above a few Hz. The inductors give the floating summing nodes
* their DC level, and the servo holds ctl where the settled refresh would put it.
Lsum_p sump vrefn 1e12
Lsum_n sumn vrefn 1e12
Eservo servo 0 vol='v(vpref) + 0.5*tanh(20*((v(outp)+v(outn))/2 - v(vcm)))'
Lservo servo ctl 1e12

.control
save v(brk) v(brk_ld) i(vdrv) i(vinj) v(outp) v(outn)
op
ac dec 20 0.01 1e9
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 0.01 1e9
let tv = -ac1.v(brk)/ac1.v(brk_ld)
let ti = ac2.i(vdrv)/ac2.i(vinj)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_re = real(loop)
* Sign at DC, where the instrumentation inductors hold the summing nodes and ctl: the loop
* must be negative there before any margin is read. Above about 1 Hz (10 kHz at ff_hot,
* where the summing nodes leak most) the MDAC capacitors carry the output common mode to
* the OTA inputs, and a weaker positive common-mode path through the input pair's tail
* turns the loop gain by up to +180 degrees at a nearly flat magnitude. The margin is
* therefore the angle between the loop gain at unity and the negative real axis, with the
* phase taken modulo 360 degrees.
meas ac low_re find loop_re at=0.01
meas ac low_db find loop_db at=0.01
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let ph = unity_deg
while ph > 0
  let ph = ph - 360
end
while ph <= -360
  let ph = ph + 360
end
let margin = 180 + ph
if low_re > 0
  let gain_fig = low_db
  let margin_fig = margin
else
  echo "first-stage common-mode loop is positive at DC"
  let gain_fig = -99
  let margin_fig = -99
end
echo "cm_loop_gain_db = $&gain_fig"
echo "phase_margin_deg = $&margin_fig"
.endc
.end
