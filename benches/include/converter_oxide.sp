* Largest gate-oxide voltage of every bootstrap cell and every bootstrapped pass
* device from the start of the second conversion to the end of the run. An NMOS bulk is
* the substrate, and a boosted gate over it faces an inverted channel, so the oxide
* then carries Vgs and Vgd.
let window = time ge t_second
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
