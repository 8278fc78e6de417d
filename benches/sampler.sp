sampler: bootstrapped input switches and set A, 64 conversions of a full-scale sine
.param slow=0

* conversion grid, fast speed
.param half_clock=20n
.param conversion=4u
* 32 clocks of power-up wait with the input switches open before the first conversion
.param power_up=1.28u
.param fin={250e3*31/64}
.csparam half_clock={half_clock} conversion={conversion} power_up={power_up}

* supplies and references, ramped up from zero, so the run needs no operating point
.param t_ramp=50n
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Vss vss 0 0
Vrefp_source vrefp_source 0 pwl(0 0 {t_ramp} 0.9)
Rrefp vrefp_source vrefp 10
Vrefn_source vrefn_source 0 pwl(0 0 {t_ramp} 0.3)
Rrefn vrefn_source vrefn 10

* input, full scale on each side, through the multiplexer output impedance
Vsine_p sine_p 0 sin(0.6 0.3 {fin} 0 0 0)
Vsine_n sine_n 0 sin(0.6 -0.3 {fin} 0 0 0)
Rsource_p sine_p vinp 1k
Rsource_n sine_n vinn 1k

* sequencer phases, one 4 us period repeated, and in series the power-up wait of a_ref
* a_ref is high at half-clocks 0 to 3 and 20 to 87, a_in from 21 to 88. The sequencer
* also puts set A's summing plates on vrefn at s = 1 to 8 of the even slots. Those edges
* are left out, because nothing reaches set A in the slots with its residue switches
* open, and they made the run 1.8 times as long.
Va_ref a_ref_source a_ref_wait pwl(0 0 1n {vdd} {4*half_clock} {vdd} {4*half_clock+1n} 0
+ {20*half_clock} 0 {20*half_clock+1n} {vdd} {88*half_clock} {vdd} {88*half_clock+1n} 0
+ {conversion} 0) r=0 td={power_up}
Va_ref_wait a_ref_wait 0 pwl(0 0 {t_ramp} {vdd} {power_up-56*half_clock} {vdd} {power_up-56*half_clock+1n} 0
+ {power_up-2*half_clock} 0 {power_up-2*half_clock+1n} {vdd} {power_up} {vdd} {power_up+1n} 0)
Va_in a_in_source 0 pwl(0 0 {21*half_clock} 0 {21*half_clock+1n} {vdd} {89*half_clock} {vdd}
+ {89*half_clock+1n} 0 {conversion} 0) r=0 td={power_up}
Ra_ref a_ref_source s_a_ref 100
Ra_in a_in_source s_a_in 100
* set B summing plates held on vrefn, so its floating plates have a defined voltage
Rb_ref vdd s_b_ref 100

Xphase vdd vss
+ s_a_in vss vss vss s_a_ref vss vss vss
+ vss vss vss s_b_ref vss vss vss vss
+ vss vss vss vss vss vss
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b a_sum a_sum_b
+ a_ref a_ref_b a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b
+ a_d2n a_d2n_b b_res_s b_res_s_b b_sum b_sum_b b_ref b_ref_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ strobe strobe_b cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b
+ bias_slow bias_slow_b
+ phase_driver

* input bootstraps
Xboot_p vdd vss a_in a_in_b vinp g_in_p bootstrap
Xboot_n vdd vss a_in a_in_b vinn g_in_n bootstrap

* MDAC network, residue gates off
Xswitches vdd vss vinp vinn outp outn sump sumn vrefp vrefn
+ sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n sb_p cb1_p cb2_p sb_n cb1_n cb2_n
+ g_in_p g_in_n vss vss vss vss vss vss
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b b_res_s b_res_s_b
+ a_sum a_sum_b a_ref a_ref_b b_sum b_sum_b b_ref b_ref_b
+ a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b a_d2n a_d2n_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b
+ mdac_switches
Xcaps vss sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n
+ sb_p cb1_p cb2_p outp sb_n cb1_n cb2_n outn
+ mdac_caps

* OTA stand-in
* The OTA is left out on purpose, so its output and summing nodes are held at their
* track-phase voltages (vcm and vrefn) through resistors. Every switch to them stays open.
Vcm_source cm_source 0 0.6
Rcm_p cm_source outp 1k
Rcm_n cm_source outn 1k
Rsum_p vrefn_source sump 10k
Rsum_n vrefn_source sumn 10k

.save v(vdd) v(vinp) v(vinn) v(g_in_p) v(g_in_n) v(a_in) v(a_in_b)
.save v(sa_p) v(ca1_p) v(ca2_p) v(fa_p) v(sa_n) v(ca1_n) v(ca2_n) v(fa_n)
.save v(xboot_p.top) v(xboot_p.bottom) v(xboot_p.link_gate) v(xboot_p.discharge)
.save v(xboot_n.top) v(xboot_n.bottom) v(xboot_n.link_gate) v(xboot_n.discharge)

.control
* The step is bounded only loosely, because the PWL corners already force breakpoints
* at every phase edge and the sine needs nothing finer than 10 ns.
tran 1n 257.28u 0 10n uic

* held charge of set A as a voltage
* The three signal plates are weighted by their capacitance, so the sample is the
* charge on the floating summing plate divided by 400 fF on each side.
let held_p = 0.25*v(ca1_p) + 0.25*v(ca2_p) + 0.5*v(fa_p) - v(sa_p)
let held_n = 0.25*v(ca1_n) + 0.25*v(ca2_n) + 0.5*v(fa_n) - v(sa_n)
let held = held_p - held_n

* one sample a conversion, at half-clock 95 of the hold
* The cascode drain-source voltage is read at half-clocks 80 (on) and 95 (off), where the
* cell is in steady state, because only its turn-off transient may exceed vdd.
shell rm -f samples.txt
let cascode = 0
let k = 0
while k < 64
  let t_read = power_up + k*conversion + 95*half_clock
  let t_on = power_up + k*conversion + 80*half_clock
  meas tran sample find held at=$&t_read > /dev/null
  echo "$&sample" >> samples.txt
  foreach side p n
    meas tran drain_on find v(g_in_$side) at=$&t_on > /dev/null
    meas tran source_on find v(xboot_{$side}.discharge) at=$&t_on > /dev/null
    meas tran drain_off find v(g_in_$side) at=$&t_read > /dev/null
    meas tran source_off find v(xboot_{$side}.discharge) at=$&t_read > /dev/null
    let x = abs(drain_on - source_on)
    let cascode = cascode + (x - cascode)*(x gt cascode)
    let x = abs(drain_off - source_off)
    let cascode = cascode + (x - cascode)*(x gt cascode)
  end
  let k = k + 1
end

* bootstrap device voltages over the whole run
* Oxide pairs are gate to drain, source and well for every device. Drain-source pairs
* cover every device but the cascode, whose steady value is taken above. An NMOS bulk is
* the substrate, and a boosted gate over it faces an inverted channel, so the oxide then
* carries Vgs and Vgd.
let oxide = 0
let other = 0
foreach side p n
  let vg = v(g_in_$side)
  let vs = v(vin$side)
  let top = v(xboot_{$side}.top)
  let bottom = v(xboot_{$side}.bottom)
  let link = v(xboot_{$side}.link_gate)
  let dis = v(xboot_{$side}.discharge)
  let on = v(a_in)
  let onb = v(a_in_b)
  let vd = v(vdd)
  foreach pair onb onb-bottom vg-vd vg-top vg-vs vg-bottom link-vg link-top on-link on-bottom on-vd vd-dis onb-dis onb-vd
    let x = vecmax(abs($pair))
    let oxide = oxide + (x - oxide)*(x gt oxide)
  end
  foreach pair bottom top-vd vs-bottom link-bottom link-vd dis dis-vd
    let x = vecmax(abs($pair))
    let other = other + (x - other)*(x gt other)
  end
end
let max_device_v = oxide
let max_device_v = max_device_v + (other - max_device_v)*(other gt max_device_v)
let max_device_v = max_device_v + (cascode - max_device_v)*(cascode gt max_device_v)
let oxide_margin_mv = 1000*(vecmax(v(vdd)) + 0.1 - oxide)
echo "max_device_v = $&max_device_v"
echo "oxide_margin_mv = $&oxide_margin_mv"
.endc

.end
