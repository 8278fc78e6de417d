sensorcyclicadc converter, over-range inputs and a reset during a conversion
.param slow=0
.param tclk={40n + slow*280n}

* Four conversions from power-up at +0.65 V, 0.25 LSB, -0.65 V and 0.25 LSB, the
* over-range ones 0.05 V beyond full scale. The fifth, at 300.25 LSB, is cut by
* rst_n low for two clocks from slot 5, and two more conversions of the same
* input follow the power-up wait that the reset starts again.
.param lsb={1.2/1024}
.param in1={0.65/lsb}
.param in2=0.25
.param in3={-0.65/lsb}
.param in4=0.25
.param in5=300.25
.param t_release={5*tclk}
.param t_first={39.5*tclk}
.param t_conversion={100*tclk}
.param t2={t_first + t_conversion}
.param t3={t2 + t_conversion}
.param t4={t3 + t_conversion}
.param t5={t4 + t_conversion}
.param t_reset_low={t5 + 67*tclk}
.param t_reset_high={t_reset_low + 2*tclk}
.param t_stop={t_reset_high + 34.5*tclk + 2*t_conversion + 3*tclk}

* Every conversion before the reset gives a code, and at least the second one
* after it.
.param conversions=5

.param e=2n
.func vp(x) {0.6 + x*lsb/2}
.func vn(x) {0.6 - x*lsb/2}
Vinp vinp_source 0 pwl(0 0 {t_ramp} {vp(in1)} {t2} {vp(in1)} {t2 + e} {vp(in2)}
+ {t3} {vp(in2)} {t3 + e} {vp(in3)} {t4} {vp(in3)} {t4 + e} {vp(in4)} {t5} {vp(in4)} {t5 + e} {vp(in5)})
Rinp vinp_source vinp 1k
Vinn vinn_source 0 pwl(0 0 {t_ramp} {vn(in1)} {t2} {vn(in1)} {t2 + e} {vn(in2)}
+ {t3} {vn(in2)} {t3 + e} {vn(in3)} {t4} {vn(in3)} {t4 + e} {vn(in4)} {t5} {vn(in4)} {t5 + e} {vn(in5)})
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
