comparator thresholds inside the core, on held residues stepped around +Vref/4 and -Vref/4
.param hc=20n
.param e=1n
.param cycle={22*hc}
.param cycles=26

* Power-up as the sequencer gives it: the wait with the summing node pinned, the
* wait with set A's Cs closed around the OTA, and a first track of 80 half-clocks
* with the CMFB init. Then 26 short cycles, each a 10 half-clock track and the
* hold slot with its strobe at s = 10, and the residue-bus switches placed as the
* sequencer places them around the strobe.
.param t_loop=400n
.param t_first={t_loop + 40*hc}
.param t_cycles={t_first + 80*hc}
.param t_stop={t_cycles + cycles*cycle + hc}
.csparam hc={hc} cycle={cycle} cycles={cycles} t_cycles={t_cycles} vdd_value={vdd}

.include circuits/adc_core.sp
.include benches/include/core_supplies.sp

* Held residues: cycles 0, 2, 4 and on near +150 mV, the others near -150 mV, each
* swept from 18 mV below to 18 mV above in 3 mV steps by a slow ramp. Each new
* level arrives at h = 12 of the cycle before, well before its track.
.param sweep=0.036
Vcm cm_source 0 0.6
Vstep_p step_p cm_source pulse(-0.075 0.075 {t_cycles - 10*hc} {e} {e} {cycle - e} {2*cycle})
Vramp_p vinp_source step_p pwl(0 0 {t_cycles} {-sweep/4} {t_stop} {-sweep/4 + sweep/2*(t_stop - t_cycles)/(24*cycle)})
Rinp vinp_source vinp 1k
Vstep_n step_n cm_source pulse(0.075 -0.075 {t_cycles - 10*hc} {e} {e} {cycle - e} {2*cycle})
Vramp_n vinn_source step_n pwl(0 0 {t_cycles} {sweep/4} {t_stop} {sweep/4 - sweep/2*(t_stop - t_cycles)/(24*cycle)})
Rinn vinn_source vinn 1k

* Phases. Each is its power-up part plus a pulse train for the cycles, two sources
* in series that hand over with opposite edges at the same instant.
Va_ref_up a_ref_m 0 pwl(0 0 {t_ramp} {vdd} {t_loop} {vdd} {t_loop+e} 0 {t_first-2*hc} 0 {t_first-2*hc+e} {vdd}
+ {t_cycles} {vdd} {t_cycles+e} 0)
Va_ref a_ref_s a_ref_m pulse(0 {vdd} {t_cycles} {e} {e} {8*hc-e} {cycle})
Va_in_up a_in_m 0 pwl(0 0 {t_first+hc} 0 {t_first+hc+e} {vdd} {t_cycles+hc} {vdd} {t_cycles+hc+e} 0)
Va_in a_in_s a_in_m pulse(0 {vdd} {t_cycles+hc} {e} {e} {8*hc-e} {cycle})
Vb_sum_up b_sum_m 0 pwl(0 0 {t_ramp} {vdd} {t_loop} {vdd} {t_loop+e} 0 {t_first-4*hc} 0 {t_first-4*hc+e} {vdd}
+ {t_cycles} {vdd} {t_cycles+e} 0)
Vb_sum b_sum_s b_sum_m pulse(0 {vdd} {t_cycles} {e} {e} {10*hc-e} {cycle})
Vb_res_s_up b_res_s_m 0 pwl(0 0 {t_first+3*hc} 0 {t_first+3*hc+e} {vdd} {t_cycles+3*hc} {vdd} {t_cycles+3*hc+e} 0)
Vb_res_s b_res_s_s b_res_s_m pulse(0 {vdd} {t_cycles+3*hc} {e} {e} {18*hc-e} {cycle})
Va_res_s_up a_res_s_m 0 pwl(0 0 {t_loop+2*hc} 0 {t_loop+2*hc+e} {vdd} {t_first-4*hc} {vdd} {t_first-4*hc+e} 0)
Va_res_s a_res_s_s a_res_s_m pulse(0 {vdd} {t_cycles+10*hc} {e} {e} {11*hc-e} {cycle})
Va_res_f a_res_f_s 0 pulse(0 {vdd} {t_cycles+10*hc} {e} {e} {11*hc-e} {cycle})
Va_sum_up a_sum_m 0 pwl(0 0 {t_loop+3*hc} 0 {t_loop+3*hc+e} {vdd} {t_first-3*hc} {vdd} {t_first-3*hc+e} 0)
Va_sum a_sum_s a_sum_m pulse(0 {vdd} {t_cycles+11*hc} {e} {e} {10*hc-e} {cycle})
Vb_ref_up b_ref_m 0 pwl(0 0 {t_ramp} {vdd} {t_first-5*hc} {vdd} {t_first-5*hc+e} 0)
Vb_ref b_ref_s b_ref_m pulse(0 {vdd} {t_cycles+11*hc} {e} {e} {8*hc-e} {cycle})
Vstrobe strobe_s 0 pulse(0 {vdd} {t_cycles+20*hc} {e} {e} {2*hc-e} {cycle})
Vdac dac_s 0 pwl(0 0 {t_ramp} {vdd} {t_loop+hc} {vdd} {t_loop+hc+e} 0)
Vcm_init cm_init_s 0 pwl(0 0 {t_ramp} {vdd} {t_first+84*hc} {vdd} {t_first+84*hc+e} 0)
Vcm_p1_up cm_p1_m 0 pwl(0 0 {t_ramp} {vdd} {t_cycles+12*hc} {vdd} {t_cycles+12*hc+e} 0)
Vcm_p1 cm_p1_s cm_p1_m pulse(0 {vdd} {t_cycles+17*hc} {e} {e} {17*hc-e} {cycle})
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
Ra_d1p dac_s s_a_d1p 100
Ra_d2n dac_s s_a_d2n 100
Rcm_init cm_init_s s_cm_init 100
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
.tran 0.5n {t_stop} 0 1n uic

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
