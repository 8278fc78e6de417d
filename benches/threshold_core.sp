comparator thresholds inside the core, on held residues stepped around +Vref/4 and -Vref/4
.param hc=20n
.param e=1n
.param cycle={22*hc}
.param cycles=26

* Power-up and the first track as the sequencer gives them. Then 26 short cycles, each
* the last ten half-clocks of track (80 to 89) and the hold slot with its strobe at
* s = 10, joined by one half-clock (101) in which set A leaves the output. The cycles
* leave out the start of track and slots 2 to 10, which would make them nine times as long.
* So set B keeps the charge of the hold it sampled, which is harmless for residues this
* far inside the range, and the CMFB gets one short refresh in each hold slot.
.include benches/include/start_phases.sp
.param t_cycles={c0 + 80*hc}
.param t_stop={t_cycles + cycles*cycle + hc}
.csparam hc={hc} cycle={cycle} cycles={cycles} t_cycles={t_cycles} vdd_value={vdd}

.include circuits/adc_core.sp
.include benches/include/core_supplies.sp

* Held residues: cycles 0, 2, 4 and on near +150 mV, the others near -150 mV, each
* swept from 36 mV below to 36 mV above in 6 mV steps by a slow ramp, so every
* threshold inside the row's 25 mV is bracketed. Each new level arrives at h = 12 of
* the cycle before, well before its track.
.param sweep=0.072
Vcm cm_source 0 0.6
Vstep_p step_p cm_source pulse(-0.075 0.075 {t_cycles - 10*hc} {e} {e} {cycle - e} {2*cycle})
Vramp_p vinp_source step_p pwl(0 0 {t_cycles} {-sweep/4} {t_stop} {-sweep/4 + sweep/2*(t_stop - t_cycles)/(24*cycle)})
Rinp vinp_source vinp 1k
Vstep_n step_n cm_source pulse(0.075 -0.075 {t_cycles - 10*hc} {e} {e} {cycle - e} {2*cycle})
Vramp_n vinn_source step_n pwl(0 0 {t_cycles} {sweep/4} {t_stop} {sweep/4 - sweep/2*(t_stop - t_cycles)/(24*cycle)})
Rinn vinn_source vinn 1k

* Phases. Each is its wait and track start from the shared table plus, in series, a
* pulse train for the cycles.
Va_ref a_ref_s a_ref_start pulse(0 {-vdd} {t_cycles+8*hc} {e} {e} {14*hc-e} {cycle})
Va_in a_in_s a_in_start pulse(0 {-vdd} {t_cycles+9*hc} {e} {e} {14*hc-e} {cycle})
Vb_sum b_sum_s b_sum_start pulse(0 {-vdd} {t_cycles+8*hc} {e} {e} {14*hc-e} {cycle})
Vb_res_s b_res_s_s b_res_s_start pulse(0 {-vdd} {t_cycles+21*hc} {e} {e} {4*hc-e} {cycle})
Va_res_s a_res_s_s a_res_s_start pulse(0 {vdd} {t_cycles+12*hc} {e} {e} {9*hc-e} {cycle})
Va_res_f a_res_f_s 0 pulse(0 {vdd} {t_cycles+10*hc} {e} {e} {11*hc-e} {cycle})
Va_sum a_sum_s a_sum_start pulse(0 {vdd} {t_cycles+9*hc} {e} {e} {12*hc-e} {cycle})
Vb_ref b_ref_s b_ref_start pulse(0 {vdd} {t_cycles+9*hc} {e} {e} {10*hc-e} {cycle})
Vstrobe strobe_s 0 pulse(0 {vdd} {t_cycles+20*hc} {e} {e} {2*hc-e} {cycle})
Vcm_p1 cm_p1_s cm_p1_start pulse(0 {-vdd} {t_cycles+12*hc} {e} {e} {5*hc-e} {cycle})
Vcm_p2 cm_p2_s 0 pulse(0 {vdd} {t_cycles+13*hc} {e} {e} {3*hc-e} {cycle})
Ra_ref a_ref_s s_a_ref 100
Ra_in a_in_s s_a_in 100
Rb_sum b_sum_s s_b_sum 100
Rb_res_s b_res_s_s s_b_res_s 100
Ra_res_s a_res_s_s s_a_res_s 100
Ra_res_f a_res_f_s s_a_res_f 100
Ra_sum a_sum_s s_a_sum 100
Rb_ref b_ref_s s_b_ref 100
Rstrobe strobe_s s_strobe_odd 100
Ra_d1p a_dac_start s_a_d1p 100
Ra_d2n a_dac_start s_a_d2n 100
Rcm_init cm_init_start s_cm_init 100
Rcm_p1 cm_p1_s s_cm_p1 100
Rcm_p2 cm_p2_s s_cm_p2 100

* comparator outputs load the route to the sequencer, which adc_core carries
Xcore vdd 0 vinp vinn vrefp vrefn ibias
+ s_a_in s_a_res_s s_a_res_f s_a_sum s_a_ref s_a_d1p 0 0
+ s_a_d2n 0 s_b_sum s_b_ref 0 0 0 0
+ s_strobe_odd 0 s_cm_p1 s_cm_p2 s_cm_init 0
+ comp_hi comp_lo
+ adc_core

.save v(xcore.outp) v(xcore.outn) v(comp_hi) v(comp_lo)
.tran 0.5n {t_stop} 0 4n uic

.control
run

* residue half a half-clock before the strobe, decisions half a half-clock after s = 11
shell rm -f decisions.txt
let k = 0
while k < cycles
  let t_residue = t_cycles + k*cycle + 19.5*hc
  let t_decision = t_cycles + k*cycle + 21.5*hc
  meas tran outp_k find v(xcore.outp) at=$&t_residue > /dev/null
  meas tran outn_k find v(xcore.outn) at=$&t_residue > /dev/null
  meas tran hi_k find v(comp_hi) at=$&t_decision > /dev/null
  meas tran lo_k find v(comp_lo) at=$&t_decision > /dev/null
  let residue = outp_k - outn_k
  let kind = 1 - 2*(k - 2*floor(k/2))
  echo "$&kind $&residue $&hi_k $&lo_k $&vdd_value" >> decisions.txt
  let k = k + 1
end
.endc
.end
