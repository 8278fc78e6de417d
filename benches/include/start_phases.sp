* sequencer phases of the power-up wait and the first track, for the benches that drive
* the core by hand; needs hc, e, t_ramp and vdd
.param c0={64*hc}

* Each source ends at the level its phase keeps from half-clock 21 until the hold
* start, so a bench adds its later edges with a source in series.
Va_ref_start a_ref_start 0 pwl(0 0 {t_ramp} {vdd} {c0-56*hc} {vdd} {c0-56*hc+e} 0 {c0-2*hc} 0 {c0-2*hc+e} {vdd}
+ {c0+4*hc} {vdd} {c0+4*hc+e} 0 {c0+20*hc} 0 {c0+20*hc+e} {vdd})
Va_sum_start a_sum_start 0 pwl(0 0 {c0-55*hc} 0 {c0-55*hc+e} {vdd} {c0-3*hc} {vdd} {c0-3*hc+e} 0
+ {c0+5*hc} 0 {c0+5*hc+e} {vdd} {c0+17*hc} {vdd} {c0+17*hc+e} 0)
Va_res_s_start a_res_s_start 0 pwl(0 0 {c0-54*hc} 0 {c0-54*hc+e} {vdd} {c0-4*hc} {vdd} {c0-4*hc+e} 0
+ {c0+6*hc} 0 {c0+6*hc+e} {vdd} {c0+18*hc} {vdd} {c0+18*hc+e} 0)
Va_dac_start a_dac_start 0 pwl(0 0 {t_ramp} {vdd} {c0-55*hc} {vdd} {c0-55*hc+e} 0
+ {c0+3*hc} 0 {c0+3*hc+e} {vdd} {c0+5*hc} {vdd} {c0+5*hc+e} 0)
Va_in_start a_in_start 0 pwl(0 0 {c0+21*hc} 0 {c0+21*hc+e} {vdd})
Vb_sum_start b_sum_start 0 pwl(0 0 {t_ramp} {vdd} {c0-56*hc} {vdd} {c0-56*hc+e} 0 {c0-4*hc} 0 {c0-4*hc+e} {vdd}
+ {c0+6*hc} {vdd} {c0+6*hc+e} 0 {c0+18*hc} 0 {c0+18*hc+e} {vdd})
Vb_ref_start b_ref_start 0 pwl(0 0 {t_ramp} {vdd} {c0-5*hc} {vdd} {c0-5*hc+e} 0
+ {c0+7*hc} 0 {c0+7*hc+e} {vdd} {c0+15*hc} {vdd} {c0+15*hc+e} 0)
Vb_res_s_start b_res_s_start 0 pwl(0 0 {c0+7*hc} 0 {c0+7*hc+e} {vdd})
Vcm_p1_start cm_p1_start 0 pwl(0 0 {t_ramp} {vdd})

* cm_init falls at half-clock 84 of the first conversion
Vcm_init_start cm_init_start 0 pwl(0 0 {t_ramp} {vdd} {c0+84*hc} {vdd} {c0+84*hc+e} 0)
