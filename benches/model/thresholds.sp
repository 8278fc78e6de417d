* both comparators on the reference ladder, thresholds by bisection. Writes thresholds.txt.
.param test_hi=0.15
.param test_lo=-0.15

* Tighter than the project default, so the solver follows a latch that resolves a
* fraction of a mV from its threshold.
.option reltol=1e-5

* supply and references
Vdd vdd 0 {vdd}
Vrefp vrefp_source 0 0.9
Vrefn vrefn_source 0 0.3
Rrefp vrefp_source vrefp 50
Rrefn vrefn_source vrefn 50
Xladder vrefp vrefn vth_hi vcm vth_lo 0 ref_ladder

* residue
* Zero for the first strobe, so comp_hi starts low and comp_lo high. The second strobe
* tests comp_hi at test_hi and the third comp_lo at test_lo, each against the opposite
* previous decision. The 2 kOhm stand for the OTA output impedance at the strobe.
Vinp inp_source 0 pwl(0 0.6 120n 0.6 121n {0.6+test_hi/2} 340n {0.6+test_hi/2} 341n {0.6+test_lo/2})
Vinn inn_source 0 pwl(0 0.6 120n 0.6 121n {0.6-test_hi/2} 340n {0.6-test_hi/2} 341n {0.6-test_lo/2})
Rinp inp_source inp 2k
Rinn inn_source inn 2k

* strobes of three slots, odd, even, odd
Vodd odd_source 0 pwl(0 0 10n 0 11n {vdd} 50n {vdd} 51n 0 450n 0 451n {vdd} 490n {vdd} 491n 0)
Veven even_source 0 pwl(0 0 230n 0 231n {vdd} 270n {vdd} 271n 0)
Rodd odd_source s_strobe_odd 100
Reven even_source s_strobe_even 100

* phase driver, only the strobe toggles
Xdriver vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ s_strobe_odd s_strobe_even 0 0 0 0
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b a_sum a_sum_b
+ a_ref a_ref_b a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b
+ a_d2n a_d2n_b b_res_s b_res_s_b b_sum b_sum_b b_ref b_ref_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ strobe strobe_b cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b
+ bias_slow bias_slow_b phase_driver

* comparators, their outputs on the route to the sequencer
Xcomp_hi vdd 0 inp inn vth_hi vth_lo strobe q_hi qb_hi comparator
Xcomp_lo vdd 0 inp inn vth_lo vth_hi strobe q_lo qb_lo comparator
XWq_hi q_hi 0 cparasitic c=8f
XWq_lo q_lo 0 cparasitic c=8f

.control
save v(vdd) v(q_hi) v(q_lo)

* Ten steps over a 150 mV window give 0.15 mV. q is read late in the following
* reset phase, so the hold latch is checked as well. The 4 ns step bound only acts
* between the strobes, where the latch waits in reset.
set low_hi = 0.075
set high_hi = 0.225
set low_lo = -0.225
set high_lo = -0.075
repeat 10
  let middle_hi = ($low_hi + $high_hi) / 2
  let middle_lo = ($low_lo + $high_lo) / 2
  alterparam test_hi = $&middle_hi
  alterparam test_lo = $&middle_lo
  reset
  tran 1n 520n 0 4n
  meas tran supply find v(vdd) at=1n
  meas tran q_hi_end find v(q_hi) at=440n
  meas tran q_lo_end find v(q_lo) at=515n
  if q_hi_end gt supply / 2
    set high_hi = "$&middle_hi"
  else
    set low_hi = "$&middle_hi"
  end
  if q_lo_end gt supply / 2
    set high_lo = "$&middle_lo"
  else
    set low_lo = "$&middle_lo"
  end
  destroy all
end

* A bracket left at its starting edge means the threshold lies outside the window.
echo "low_hi $low_hi" > thresholds.txt
echo "high_hi $high_hi" >> thresholds.txt
echo "low_lo $low_lo" >> thresholds.txt
echo "high_lo $high_lo" >> thresholds.txt
.endc
