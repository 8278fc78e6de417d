comparator thresholds, comp_hi and comp_lo on the reference ladder

.param slow=0
.param test_hi=0.15
.param test_lo=-0.15

* chgtol=3e-16 brings the latch nodes, whose whole swing is a few fC, into the
* truncation test, so the solver follows a latch that resolves a fraction of a mV
* from its threshold. Without it, reltol=1e-4 left about one mismatch sample in
* twenty stopped there with a timestep too small, and the bench ran at 1e-5.
.option reltol=2e-4 chgtol=3e-16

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

* phase driver
* Only the strobe toggles here. The other outputs stay low and carry their own wire loads.
Xdriver vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ s_strobe_odd s_strobe_even 0 0 0 0
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b a_sum a_sum_b
+ a_ref a_ref_b a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b
+ a_d2n a_d2n_b b_res_s b_res_s_b b_sum b_sum_b b_ref b_ref_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ strobe strobe_b cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b
+ bias_slow bias_slow_b phase_driver

* comparators
Xcomp_hi vdd 0 inp inn vth_hi vth_lo strobe q_hi qb_hi comparator
Xcomp_lo vdd 0 inp inn vth_lo vth_hi strobe q_lo qb_lo comparator

* outputs
* The sequencer reads q through a digital bridge, so only the route to it loads the latch.
XWq_hi q_hi 0 cparasitic c=5f
XWqb_hi qb_hi 0 cparasitic c=5f
XWq_lo q_lo 0 cparasitic c=5f
XWqb_lo qb_lo 0 cparasitic c=5f

.control
save v(vdd) v(strobe) v(q_hi) v(q_lo)

* both thresholds by bisection
* Eight steps over a 200 mV window give 0.8 mV. A threshold outside the window
* ends at its edge, 100 mV from the target, which fails the row. q is read late
* in the following reset phase, so the hold latch is checked as well. Between the
* edges nothing moves, so the step is bounded at 20 ns rather than the print step.
set low_hi = 0.05
set high_hi = 0.25
set low_lo = -0.25
set high_lo = -0.05
repeat 8
  let middle_hi = ($low_hi + $high_hi) / 2
  let middle_lo = ($low_lo + $high_lo) / 2
  alterparam test_hi = $&middle_hi
  alterparam test_lo = $&middle_lo
  reset
  tran 1n 520n 0 20n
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
let threshold_hi = ($low_hi + $high_hi) / 2
let threshold_lo = ($low_lo + $high_lo) / 2
set threshold_hi = "$&threshold_hi"
set threshold_lo = "$&threshold_lo"

* figures
let threshold_hi_mv = 1000 * $threshold_hi
let threshold_lo_mv = 1000 * $threshold_lo
let error_hi = abs(threshold_hi_mv - 150)
let error_lo = abs(threshold_lo_mv + 150)
let threshold_error_mv = error_hi
if error_lo gt error_hi
  let threshold_error_mv = error_lo
end
echo threshold_hi_mv = $&threshold_hi_mv
echo threshold_lo_mv = $&threshold_lo_mv
echo threshold_error_mv = $&threshold_error_mv
.endc

.end
