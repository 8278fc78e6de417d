mdac_settle: residue settling in a 160 ns amplify, and the static interstage gain from a 1 us one
.param vin_diff=0.16
.param stretch=840n
.param hc=20n

* half-clock grid of the sequencer: 32 clocks of wait, then track, the hold slot and
* one amplify slot of set B with d = +1, stretched to 1 us. The run ends with the last
* reading.
.param e=1n
.include benches/include/start_phases.sp
.param t_hold_end={c0 + 99*hc}
.param t_amp_long={c0 + 110*hc + stretch}
.csparam t_hold_end={t_hold_end} t_amp_short={c0 + 110*hc} t_amp_long={t_amp_long}

.include circuits/adc_core.sp
.include circuits/bias.sp
.include circuits/bootstrap.sp
.include circuits/cmfb.sp
.include circuits/comparator.sp
.include circuits/mdac_switches.sp
.include circuits/ota.sp
.include circuits/phase_driver.sp
.include circuits/ref_ladder.sp

* supply, references, bias, ramped up from zero
.param t_ramp=50n
Vdd vdd_source 0 pwl(0 0 {t_ramp} {vdd})
Rdd vdd_source vdd 1
Vrefp vrefp_source 0 pwl(0 0 {t_ramp} 0.9)
Rrefp vrefp_source vrefp 20
Vrefn vrefn_source 0 pwl(0 0 {t_ramp} 0.3)
Rrefn vrefn_source vrefn 20
Ibias vdd_source ibias 10u
Rbias_out vdd_source ibias 20meg

* DC input through the multiplexer output impedance
Vinp vinp_source 0 pwl(0 0 {t_ramp} {0.6 + vin_diff/2})
Rinp vinp_source vinp 1k
Vinn vinn_source 0 pwl(0 0 {t_ramp} {0.6 - vin_diff/2})
Rinn vinn_source vinn 1k

* phases as the sequencer gives them, 1 ns edges through 100 Ohm: the shared wait and
* track start, and in series the edges of the hold and set B's amplify
Va_in pa_in a_in_start pwl(0 0 {c0+89*hc} 0 {c0+89*hc+e} {-vdd})
Va_ref pa_ref a_ref_start pwl(0 0 {c0+88*hc} 0 {c0+88*hc+e} {-vdd} {c0+102*hc} {-vdd} {c0+102*hc+e} 0
+ {t_amp_long} 0 {t_amp_long+e} {-vdd})
Va_sum pa_sum a_sum_start pwl(0 0 {c0+89*hc} 0 {c0+89*hc+e} {vdd} {c0+101*hc} {vdd} {c0+101*hc+e} 0)
Va_res_s pa_res_s a_res_s_start pwl(0 0 {c0+92*hc} 0 {c0+92*hc+e} {vdd})
Va_res_f pa_res_f 0 pwl(0 0 {c0+90*hc} 0 {c0+90*hc+e} {vdd})
Vb_sum pb_sum b_sum_start pwl(0 0 {c0+88*hc} 0 {c0+88*hc+e} {-vdd} {c0+102*hc} {-vdd} {c0+102*hc+e} 0)
Vb_ref pb_ref b_ref_start pwl(0 0 {c0+89*hc} 0 {c0+89*hc+e} {vdd} {c0+99*hc} {vdd} {c0+99*hc+e} 0)
Vb_res_s pb_res_s b_res_s_start pwl(0 0 {c0+101*hc} 0 {c0+101*hc+e} {-vdd})
Vb_dac pb_dac 0 pwl(0 0 {c0+102*hc} 0 {c0+102*hc+e} {vdd})
Vstrobe_odd pstrobe_odd 0 pwl(0 0 {c0+100*hc} 0 {c0+100*hc+e} {vdd} {c0+102*hc} {vdd} {c0+102*hc+e} 0)
Ra_in pa_in s_a_in 100
Ra_ref pa_ref s_a_ref 100
Ra_sum pa_sum s_a_sum 100
Ra_res_s pa_res_s s_a_res_s 100
Ra_res_f pa_res_f s_a_res_f 100
Rb_sum pb_sum s_b_sum 100
Rb_ref pb_ref s_b_ref 100
Rb_res_s pb_res_s s_b_res_s 100
Rb_d1p pb_dac s_b_d1p 100
Rb_d2p pb_dac s_b_d2p 100
Rstrobe_odd pstrobe_odd s_strobe_odd 100
Rcm_p1 cm_p1_start s_cm_p1 100
Rcm_init cm_init_start s_cm_init 100
Ra_d1p a_dac_start s_a_d1p 100
Ra_d2n a_dac_start s_a_d2n 100

* comparators load the residue and strobe as in a conversion; their outputs go to
* the sequencer's input capacitance, which adc_core already carries as wire load
Xcore vdd 0 vinp vinn vrefp vrefn ibias
+ s_a_in s_a_res_s s_a_res_f s_a_sum s_a_ref s_a_d1p 0 0
+ s_a_d2n s_b_res_s s_b_sum s_b_ref s_b_d1p 0 s_b_d2p 0
+ s_strobe_odd 0 s_cm_p1 0 s_cm_init 0
+ comp_hi comp_lo
+ adc_core

.save v(xcore.outp) v(xcore.outn)
* the converter decks' 4 ns step bound, records in doc/notes (a cheaper model bench)
.tran 1n {t_amp_long + e} 0 4n uic

.control
* No edge moves before the 160 ns point when the amplify is stretched, so one run
* gives the residue at 160 ns and at 1 us. Each run gets a plot of its own, so
* results are kept in control variables.

* input a
run
meas tran v0_a_p find v(xcore.outp) at=$&t_hold_end
meas tran v0_a_n find v(xcore.outn) at=$&t_hold_end
meas tran v1_as_p find v(xcore.outp) at=$&t_amp_short
meas tran v1_as_n find v(xcore.outn) at=$&t_amp_short
meas tran v1_al_p find v(xcore.outp) at=$&t_amp_long
meas tran v1_al_n find v(xcore.outn) at=$&t_amp_long
let res = v0_a_p - v0_a_n
set v0_a = "$&res"
let res = v1_as_p - v1_as_n
set v1_a_short = "$&res"
let res = v1_al_p - v1_al_n
set v1_a_long = "$&res"

* input b
alterparam vin_diff=0.30
reset
run
meas tran v0_b_p find v(xcore.outp) at=$&t_hold_end
meas tran v0_b_n find v(xcore.outn) at=$&t_hold_end
meas tran v1_bs_p find v(xcore.outp) at=$&t_amp_short
meas tran v1_bs_n find v(xcore.outn) at=$&t_amp_short
meas tran v1_bl_p find v(xcore.outp) at=$&t_amp_long
meas tran v1_bl_n find v(xcore.outn) at=$&t_amp_long
let res = v0_b_p - v0_b_n
set v0_b = "$&res"
let res = v1_bs_p - v1_bs_n
set v1_b_short = "$&res"
let res = v1_bl_p - v1_bl_n
set v1_b_long = "$&res"

echo "v0_a $v0_a" > residues.txt
echo "v1_a_short $v1_a_short" >> residues.txt
echo "v1_a_long $v1_a_long" >> residues.txt
echo "v0_b $v0_b" >> residues.txt
echo "v1_b_short $v1_b_short" >> residues.txt
echo "v1_b_long $v1_b_long" >> residues.txt
.endc
.end
