comparator thresholds, comp_hi and comp_lo on the reference ladder

.param slow=0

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
* Zero for the first strobe, then set by the control block for each strobe after it.
* A level set that way steps at once, so a 1 ns RC and a buffer give it the edge of a
* settling residue, 110 ns ahead of the strobe. The 2 kOhm stand for the OTA output
* impedance at the strobe.
Vinp level_p 0 dc 0.6
Vinn level_n 0 dc 0.6
Redge_p level_p edge_p 1k
Redge_n level_n edge_n 1k
Cedge_p edge_p 0 1p
Cedge_n edge_n 0 1p
Ebuffer_p inp_source 0 edge_p 0 1
Ebuffer_n inn_source 0 edge_n 0 1
Rinp inp_source inp 2k
Rinn inn_source inn 2k

* strobes every 220 ns, odd and even in turn
* Written out edge by edge. As pulse sources, two mismatch samples stopped with a
* timestep too small at a strobe edge after the run had been stopped and resumed.
Vodd odd_source 0 pwl(0 0 10n 0 11n {vdd} 50n {vdd} 51n 0
+ 450n 0 451n {vdd} 490n {vdd} 491n 0
+ 890n 0 891n {vdd} 930n {vdd} 931n 0
+ 1330n 0 1331n {vdd} 1370n {vdd} 1371n 0
+ 1770n 0 1771n {vdd} 1810n {vdd} 1811n 0
+ 2210n 0 2211n {vdd} 2250n {vdd} 2251n 0
+ 2650n 0 2651n {vdd} 2690n {vdd} 2691n 0
+ 3090n 0 3091n {vdd} 3130n {vdd} 3131n 0
+ 3530n 0 3531n {vdd} 3570n {vdd} 3571n 0)
Veven even_source 0 pwl(0 0 230n 0 231n {vdd} 270n {vdd} 271n 0
+ 670n 0 671n {vdd} 710n {vdd} 711n 0
+ 1110n 0 1111n {vdd} 1150n {vdd} 1151n 0
+ 1550n 0 1551n {vdd} 1590n {vdd} 1591n 0
+ 1990n 0 1991n {vdd} 2030n {vdd} 2031n 0
+ 2430n 0 2431n {vdd} 2470n {vdd} 2471n 0
+ 2870n 0 2871n {vdd} 2910n {vdd} 2911n 0
+ 3310n 0 3311n {vdd} 3350n {vdd} 3351n 0)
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

* both thresholds by bisection, in one transient
* The strobe on the zero residue leaves comp_hi low. After it the strobes test comp_hi
* and comp_lo in turn, so each test follows the opposite decision of the other's test.
* The run stops 110 ns after each strobe, late in its reset phase, reads q there, which
* checks the hold latch as well, and sets the residue for the next strobe. Eight steps
* over a 200 mV window give 0.8 mV. A threshold outside the window ends at its edge,
* 100 mV from the target, which fails the row. Between the edges nothing moves, so the
* step is bounded at 20 ns rather than the print step.
set low_hi = 0.05
set high_hi = 0.25
set low_lo = -0.25
set high_lo = -0.05
stop when time > 120n
tran 1n 3640n 0 20n
let k = 1
while k le 17

  * decision of the strobe before
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let q_hi_now = v(q_hi)[last]
  let q_lo_now = v(q_lo)[last]
  if k ge 2
    if k - 2*floor(k/2) eq 0
      let middle = ($low_hi + $high_hi) / 2
      if q_hi_now gt supply / 2
        set high_hi = "$&middle"
      else
        set low_hi = "$&middle"
      end
    else
      let middle = ($low_lo + $high_lo) / 2
      if q_lo_now gt supply / 2
        set high_lo = "$&middle"
      else
        set low_lo = "$&middle"
      end
    end
  end

  * residue of the next strobe, comp_hi's test on odd k
  if k le 16
    if k - 2*floor(k/2) eq 1
      let level = ($low_hi + $high_hi) / 2
    else
      let level = ($low_lo + $high_lo) / 2
    end
    let level_p = 0.6 + level/2
    let level_n = 0.6 - level/2
    alter vinp dc = $&level_p
    alter vinn dc = $&level_n

    * The stop just met must go, or it would halt the run again at every later point.
    delete all
    if k le 15
      let next = 120n + 220n*k
      stop when time > $&next
    end
    resume
  end
  let k = k + 1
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
