sensorcyclicadc converter, one DC input through the transistor core and the sequencer
.param slow=0
.param vin_lsb=0.25
.param mux_step=0
.param tclk={40n + slow*280n}

* Reset rises at 5 clocks and the first conversion starts 34.5 clocks later. The
* code judged is that of the second conversion, the first in steady state, which
* the sequencer gives out with valid at the start of the third.
.param t_release={5*tclk}
.param t_second={139.5*tclk}
.param t_third={239.5*tclk}
.param t_stop={242.5*tclk}

* With mux_step = 1 the multiplexer steps to the opposite full scale 1 ns after track
* falls in the second conversion, which must not reach the held sample.
.param t_mux={t_second + 45*tclk + 1n + (1 - mux_step)*1}

.csparam t_second={t_second} t_third={t_third} tclk={tclk} vin_lsb={vin_lsb} vdd_value={vdd}
.csparam mux_step={mux_step}

.include benches/include/converter_fixture.sp

.save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
.save i(Vdd) i(Vrefp) i(Vrefn) i(Vinp) i(Vinn)

* nodes of the oxide check
.save v(vdd) v(vinp) v(vinn) v(xcore.outp) v(xcore.outn) v(xcore.vcm)
.save v(xcore.ca1_p) v(xcore.ca2_p) v(xcore.fa_p) v(xcore.ca1_n) v(xcore.ca2_n) v(xcore.fa_n)
.save v(xcore.cb1_p) v(xcore.cb2_p) v(xcore.cb1_n) v(xcore.cb2_n)
.save v(xcore.a_in) v(xcore.a_in_b) v(xcore.a_res_s) v(xcore.a_res_s_b)
.save v(xcore.a_res_f) v(xcore.a_res_f_b) v(xcore.b_res_s) v(xcore.b_res_s_b)
.save v(xcore.g_in_p) v(xcore.g_in_n) v(xcore.g_ras_p) v(xcore.g_ras_n)
.save v(xcore.g_raf_p) v(xcore.g_raf_n) v(xcore.g_rbs_p) v(xcore.g_rbs_n)
.save v(xcore.xboot_in_p.top) v(xcore.xboot_in_p.bottom) v(xcore.xboot_in_p.link_gate) v(xcore.xboot_in_p.discharge)
.save v(xcore.xboot_in_n.top) v(xcore.xboot_in_n.bottom) v(xcore.xboot_in_n.link_gate) v(xcore.xboot_in_n.discharge)
.save v(xcore.xboot_ras_p.top) v(xcore.xboot_ras_p.bottom) v(xcore.xboot_ras_p.link_gate) v(xcore.xboot_ras_p.discharge)
.save v(xcore.xboot_ras_n.top) v(xcore.xboot_ras_n.bottom) v(xcore.xboot_ras_n.link_gate) v(xcore.xboot_ras_n.discharge)
.save v(xcore.xboot_raf_p.top) v(xcore.xboot_raf_p.bottom) v(xcore.xboot_raf_p.link_gate) v(xcore.xboot_raf_p.discharge)
.save v(xcore.xboot_raf_n.top) v(xcore.xboot_raf_n.bottom) v(xcore.xboot_raf_n.link_gate) v(xcore.xboot_raf_n.discharge)
.save v(xcore.xboot_rbs_p.top) v(xcore.xboot_rbs_p.bottom) v(xcore.xboot_rbs_p.link_gate) v(xcore.xboot_rbs_p.discharge)
.save v(xcore.xboot_rbs_n.top) v(xcore.xboot_rbs_n.bottom) v(xcore.xboot_rbs_n.link_gate) v(xcore.xboot_rbs_n.discharge)

* Power-up from zero, so no operating point is needed. ngspice strides between
* the phase edges, bounded at 0.25 ns at the fast speed and 2 ns at the slow one,
* where every phase is eight times longer. At reltol=1e-4 a few fast runs in 45
* stopped with the step too small a few ns after the clock edge that starts a slot,
* at 0.5 ns and at 0.25 ns alike, so the deck solves ten times tighter (see doc/notes).
.option reltol=1e-5
.param t_print={0.5n + slow*1.5n}
.param t_step={0.25n + slow*1.75n}
.tran {t_print} {t_stop} 0 {t_step} uic

.control
run

* Code of the second conversion. A run whose valid never rises after the third
* conversion starts has no steady-state code, and the failed measure voids it.
let half = vdd_value/2
meas tran t_valid when v(valid)=$&half rise=1 from=$&t_third
let t_read = t_valid + tclk/2
meas tran d9 find v(d9) at=$&t_read
meas tran d8 find v(d8) at=$&t_read
meas tran d7 find v(d7) at=$&t_read
meas tran d6 find v(d6) at=$&t_read
meas tran d5 find v(d5) at=$&t_read
meas tran d4 find v(d4) at=$&t_read
meas tran d3 find v(d3) at=$&t_read
meas tran d2 find v(d2) at=$&t_read
meas tran d1 find v(d1) at=$&t_read
meas tran d0 find v(d0) at=$&t_read
meas tran valid_level find v(valid) at=$&t_read
echo "vin_lsb $&vin_lsb" > converter.txt
echo "vdd $&vdd_value" >> converter.txt
echo "valid $&valid_level" >> converter.txt
echo "d9 $&d9" >> converter.txt
echo "d8 $&d8" >> converter.txt
echo "d7 $&d7" >> converter.txt
echo "d6 $&d6" >> converter.txt
echo "d5 $&d5" >> converter.txt
echo "d4 $&d4" >> converter.txt
echo "d3 $&d3" >> converter.txt
echo "d2 $&d2" >> converter.txt
echo "d1 $&d1" >> converter.txt
echo "d0 $&d0" >> converter.txt

* power of every bench source over the second conversion
meas tran i_vdd avg i(Vdd) from=$&t_second to=$&t_third
meas tran i_refp avg i(Vrefp) from=$&t_second to=$&t_third
meas tran i_refn avg i(Vrefn) from=$&t_second to=$&t_third
meas tran i_inp avg i(Vinp) from=$&t_second to=$&t_third
meas tran i_inn avg i(Vinn) from=$&t_second to=$&t_third
let vinp_dc = 0.6 + vin_lsb*1.2/1024/2
let vinn_dc = 0.6 - vin_lsb*1.2/1024/2
let power = -1e6*(vdd_value*i_vdd + 0.9*i_refp + 0.3*i_refn + vinp_dc*i_inp + vinn_dc*i_inn)
echo "power_uw = $&power"
let iref = -1e6*i_refp
echo "vrefp_current_ua = $&iref"
let iin = -1e6*i_inp
echo "vinp_current_ua = $&iin"

* Output difference late in the power-up wait, where set A's Cs close the OTA
* around a zero input. It is the OTA offset over the loop's feedback factor.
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

* Largest gate-oxide voltage of every bootstrap cell and every bootstrapped pass
* device over the second conversion and the turn-off that ends it. An NMOS bulk is
* the substrate, and a boosted gate over it faces an inverted channel, so the oxide
* then carries Vgs and Vgd.
let window = (time ge t_second) * (time le t_third + tclk)
let oxide = 0
set worst = "none"
set cells = ( in_p in_n ras_p ras_n raf_p raf_n rbs_p rbs_n )
set phases = ( a_in a_in a_res_s a_res_s a_res_f a_res_f b_res_s b_res_s )
set sources = ( vinp vinn xcore.outp xcore.outn xcore.outp xcore.outn xcore.outp xcore.outn )
let k = 1
foreach cell $cells
  set phase = $phases[$&k]
  set source = $sources[$&k]
  let vg = v(xcore.g_$cell)
  let vs = v($source)
  let top = v(xcore.xboot_{$cell}.top)
  let bottom = v(xcore.xboot_{$cell}.bottom)
  let link = v(xcore.xboot_{$cell}.link_gate)
  let dis = v(xcore.xboot_{$cell}.discharge)
  let on = v(xcore.$phase)
  let onb = v(xcore.{$phase}_b)
  let vd = v(vdd)
  foreach pair onb onb-bottom vg-vd vg-top vg-vs vg-bottom link-vg link-top on-link on-bottom on-vd vd-dis onb-dis onb-vd
    let x = vecmax(window*abs($pair))
    if x gt oxide
      let oxide = x
      set worst = "$cell $pair"
    end
  end
  let k = k + 1
end

* pass devices, gate to the capacitor plate
set gates = ( in_p in_p in_p in_n in_n in_n ras_p ras_p ras_n ras_n raf_p raf_n rbs_p rbs_p rbs_n rbs_n )
set plates = ( ca1_p ca2_p fa_p ca1_n ca2_n fa_n ca1_p ca2_p ca1_n ca2_n fa_p fa_n cb1_p cb2_p cb1_n cb2_n )
let k = 1
foreach gate $gates
  set plate = $plates[$&k]
  let x = vecmax(window*abs(v(xcore.g_$gate) - v(xcore.$plate)))
  if x gt oxide
    let oxide = x
    set worst = "$gate gate to $plate"
  end
  let k = k + 1
end
let oxide_margin_mv = 1000*(vdd_value + 0.1 - oxide)
echo "largest oxide voltage: $worst"
echo "max_oxide_v = $&oxide"
echo "oxide_margin_mv = $&oxide_margin_mv"
.endc
.end
