* bench supplies of the core: supply, references and bias, each from its own
* source, ramped up from zero
.param t_ramp=50n
Vdd vdd_source 0 pwl(0 0 {t_ramp} {vdd})
Rdd vdd_source vdd 1
Vrefp vrefp_source 0 pwl(0 0 {t_ramp} 0.9)
Rrefp vrefp_source vrefp 20
Vrefn vrefn_source 0 pwl(0 0 {t_ramp} 0.3)
Rrefn vrefn_source vrefn 20
Ibias vdd_source ibias 10u
Rbias_out vdd_source ibias 20meg

