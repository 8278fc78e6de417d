sensorcyclicadc converter, a continuous full-scale sine
.param slow=0
.param tclk={40n + slow*280n}

* 0.95 of full scale at 3/16 of the conversion rate (46.875 kHz at 250 kS/s),
* from the end of the supply ramp. Thirteen conversions, every code judged but
* the first against the input at its sampling instant.
.param t_release={5*tclk}
.param t_reset_low=1
.param t_reset_high=2
.param t_first={39.5*tclk}
.param t_conversion={100*tclk}
.param conversions=13
.param t_stop={t_first + conversions*t_conversion + 3*tclk}
.param amplitude={0.95*0.6}
.param frequency={3/(16*t_conversion)}

Vcm cm_source 0 pwl(0 0 {t_ramp} 0.6)
Vsinp vinp_source cm_source sin(0 {amplitude/2} {frequency} {t_ramp})
Rinp vinp_source vinp 1k
Vsinn vinn_source cm_source sin(0 {-amplitude/2} {frequency} {t_ramp})
Rinn vinn_source vinn 1k

.csparam tclk={tclk} vdd_value={vdd} conversions={conversions}
.csparam t_first={t_first} t_conversion={t_conversion}

.include benches/include/converter_fixture.sp

.include benches/include/converter_saves.sp

.include benches/include/converter_tran.sp

.control
.include benches/include/converter_run.sp

.include benches/include/converter_codes.sp
.endc
.end
