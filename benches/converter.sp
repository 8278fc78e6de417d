sensorcyclicadc converter, one DC input through the transistor core and the sequencer
.param slow=0
.param vin_lsb=0.25
.param mux_step=0
.param tclk={40n + slow*280n}

* reset falls at 5 clocks and the first conversion starts 34.5 clocks later, its
* code is read in the next conversion
.param t_release={5*tclk}
.param t_start={39.5*tclk}
.param t_read={148*tclk}
.param t_stop={150*tclk}

* With mux_step = 1 the multiplexer steps to the opposite full scale 1 ns after track
* falls in the first conversion, which must not reach the held sample.
.param t_mux={(39.5 + 45)*tclk + 1n + (1 - mux_step)*1}

.csparam t_start={t_start} t_end={t_start + 100*tclk} t_read={t_read} vin_lsb={vin_lsb} vdd_value={vdd}
.csparam mux_step={mux_step}

.include benches/include/converter_fixture.sp

.save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save i(Vdd) i(Vrefp) i(Vrefn) i(Vinp) i(Vinn)
* power-up from zero, so no operating point is needed
.tran 0.5n {t_stop} uic

.control
run

* code of the first conversion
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
echo "vin_lsb $&vin_lsb" > converter.txt
echo "vdd $&vdd_value" >> converter.txt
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

* power of every bench source over the first conversion
meas tran i_vdd avg i(Vdd) from=$&t_start to=$&t_end
meas tran i_refp avg i(Vrefp) from=$&t_start to=$&t_end
meas tran i_refn avg i(Vrefn) from=$&t_start to=$&t_end
meas tran i_inp avg i(Vinp) from=$&t_start to=$&t_end
meas tran i_inn avg i(Vinn) from=$&t_start to=$&t_end
let vinp_dc = 0.6 + vin_lsb*1.2/1024/2
let vinn_dc = 0.6 - vin_lsb*1.2/1024/2
let power = -1e6*(vdd_value*i_vdd + 0.9*i_refp + 0.3*i_refn + vinp_dc*i_inp + vinn_dc*i_inn)
echo "power_uw = $&power"
.endc
.end
