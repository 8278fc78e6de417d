sensorcyclicadc converter, a sequence of DC inputs through the transistor core and the sequencer
.param slow=0
.param inputs=1
.param mux_step=0
.param tclk={40n + slow*280n}

* input sequences, in LSB
* 1: -499.75, -499.75, -250.75, -128.75, 0.25
* 2: 128.25, 128.25, 250.25, 499.25
* 3: -499.75, -499.75, 0.25, 499.25
* 4: -499.75, -499.75, 499.25
.param conversions={inputs == 1 ? 5 : inputs == 2 ? 4 : inputs == 3 ? 4 : inputs == 4 ? 3 : 0}
.param in1={inputs == 2 ? 128.25 : -499.75}
.param in2={in1}
.param in3={inputs == 1 ? -250.75 : inputs == 2 ? 250.25 : inputs == 3 ? 0.25 : 499.25}
.param in4={inputs == 1 ? -128.75 : 499.25}
.param in5={inputs == 1 ? 0.25 : in4}

* Reset rises at 5 clocks, the first conversion starts 34.5 clocks later and the
* next ones every 100 clocks. Each code comes out with valid one clock into the
* conversion after its own, so the run ends three clocks into conversion n + 1.
.param t_release={5*tclk}
.param t_reset_low=1
.param t_reset_high=2
.param t_first={39.5*tclk}
.param t_conversion={100*tclk}
.param t_stop={conversions > 0 ? t_first + conversions*t_conversion + 3*tclk : -1}

* Each input arrives at the start of its conversion's track, through the
* multiplexer's 1 kOhm with a 2 ns edge. With mux_step = 1 the multiplexer also
* steps to the opposite full scale 1 ns after track falls in every conversion,
* which must not reach the held sample.
.param lsb={1.2/1024}
.param e=2n
.param t_mux={45*tclk + 1n}
.func vp(x) {0.6 + x*lsb/2}
.func vn(x) {0.6 - x*lsb/2}
.func other(x) {mux_step > 0 ? (x > 0 ? -512 : 512) : x}
.param t2={t_first + t_conversion}
.param t3={t2 + t_conversion}
.param t4={t3 + t_conversion}
.param t5={t4 + t_conversion}
Vinp vinp_source 0 pwl(0 0 {t_ramp} {vp(in1)}
+ {t_first + t_mux} {vp(in1)} {t_first + t_mux + e} {vp(other(in1))} {t2} {vp(other(in1))} {t2 + e} {vp(in2)}
+ {t2 + t_mux} {vp(in2)} {t2 + t_mux + e} {vp(other(in2))} {t3} {vp(other(in2))} {t3 + e} {vp(in3)}
+ {t3 + t_mux} {vp(in3)} {t3 + t_mux + e} {vp(other(in3))} {t4} {vp(other(in3))} {t4 + e} {vp(in4)}
+ {t4 + t_mux} {vp(in4)} {t4 + t_mux + e} {vp(other(in4))} {t5} {vp(other(in4))} {t5 + e} {vp(in5)}
+ {t5 + t_mux} {vp(in5)} {t5 + t_mux + e} {vp(other(in5))})
Rinp vinp_source vinp 1k
Vinn vinn_source 0 pwl(0 0 {t_ramp} {vn(in1)}
+ {t_first + t_mux} {vn(in1)} {t_first + t_mux + e} {vn(other(in1))} {t2} {vn(other(in1))} {t2 + e} {vn(in2)}
+ {t2 + t_mux} {vn(in2)} {t2 + t_mux + e} {vn(other(in2))} {t3} {vn(other(in2))} {t3 + e} {vn(in3)}
+ {t3 + t_mux} {vn(in3)} {t3 + t_mux + e} {vn(other(in3))} {t4} {vn(other(in3))} {t4 + e} {vn(in4)}
+ {t4 + t_mux} {vn(in4)} {t4 + t_mux + e} {vn(other(in4))} {t5} {vn(other(in4))} {t5 + e} {vn(in5)}
+ {t5 + t_mux} {vn(in5)} {t5 + t_mux + e} {vn(other(in5))})
Rinn vinn_source vinn 1k

.csparam t_first={t_first} t_conversion={t_conversion} tclk={tclk} vdd_value={vdd}
.csparam conversions={conversions}

.include benches/include/converter_fixture.sp

.include benches/include/converter_saves.sp
.include benches/include/oxide_saves.sp

.include benches/include/converter_tran.sp

.control
.include benches/include/converter_run.sp

.include benches/include/converter_codes.sp

* power of every bench source over each judged conversion
let p_inputs = i(Vinp)*v(vinp_source) + i(Vinn)*v(vinn_source)
let k = 2
while k le conversions
  let t_from = t_first + (k - 1)*t_conversion
  let t_to = t_from + t_conversion
  meas tran i_vdd avg i(Vdd) from=$&t_from to=$&t_to
  meas tran i_refp avg i(Vrefp) from=$&t_from to=$&t_to
  meas tran i_refn avg i(Vrefn) from=$&t_from to=$&t_to
  meas tran p_in avg p_inputs from=$&t_from to=$&t_to
  let power = -1e6*(vdd_value*i_vdd + 0.9*i_refp + 0.3*i_refn + p_in)
  echo "power_uw = $&power"
  let iref = -1e6*i_refp
  echo "vrefp_current_ua = $&iref"
  let k = k + 1
end

* Output difference late in the power-up wait, where set A's Cs close the OTA
* around a zero input. It is the OTA offset over the loop's feedback factor.
let t_second = t_first + t_conversion
let t_wait_loop = t_second - 103*tclk
meas tran outp_wait find v(xcore.outp) at=$&t_wait_loop
meas tran outn_wait find v(xcore.outn) at=$&t_wait_loop
let wait_difference_mv = 1000*(outp_wait - outn_wait)
echo "wait_difference_mv = $&wait_difference_mv"

* Output common mode at the end of the first conversion, where the CMFB init has
* long ended and the refresh alone holds it
let t_first_end = t_second - tclk/4
meas tran outp_first find v(xcore.outp) at=$&t_first_end
meas tran outn_first find v(xcore.outn) at=$&t_first_end
meas tran vcm_first find v(xcore.vcm) at=$&t_first_end
let cm_error_mv = 1000*abs((outp_first + outn_first)/2 - vcm_first)
echo "cm_error_mv = $&cm_error_mv"

.include benches/include/converter_oxide.sp
.endc
.end
