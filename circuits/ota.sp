* fully differential two-stage Miller OTA
.subckt ota vdd vss inp inn outp outn vbp vcp vcn vrz ctl vpref

* tail
XMtail tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ 4x the bias diode, 16 uA fast

* input pair, its well on vdd: the body effect lifts the tail node by 10 to 55 mV and
* widens the room for the four stacked devices
XM1p d1p inp tail vdd sg13_lv_pmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ moderate inversion at 8 uA, 17 fF of gate at tt
XM1n d1n inn tail vdd sg13_lv_pmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ moderate inversion at 8 uA, 17 fF of gate at tt

* PMOS cascodes, same well on vdd
XM2p o1p vcp d1p vdd sg13_lv_pmos w=28u l=0.5u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u $ wide for a low Vdsat under the pair
XM2n o1n vcp d1n vdd sg13_lv_pmos w=28u l=0.5u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u $ wide for a low Vdsat under the pair

* NMOS cascodes
XM3p o1p vcn d3p vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ matched to the vcn replica
XM3n o1n vcn d3n vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ matched to the vcn replica

* NMOS loads
XM4p d3p vl vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ 4x the loop diode, long for rout
XM4n d3n vl vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ 4x the loop diode, long for rout

* first-stage common-mode loop
XMsp vpref o1p vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ one M6 finger, sets o1 at its Vgs
XMsn vpref o1n vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ one M6 finger, sets o1 at its Vgs
XMd vpref vpref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ 1/4 of M7, replica gate level
XMm vl vpref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.4 of the diode
XMn vl vl vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 1/4 of the loads

* second stage
XM6p outp o1p vss vss sg13_lv_nmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u $ 1.25 um fingers, whose Vgs lifts o1 for the NMOS cascodes at ff_hot
XM6n outn o1n vss vss sg13_lv_nmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u $ 1.25 um fingers, whose Vgs lifts o1 for the NMOS cascodes at ff_hot
XM7p outp ctl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ 0.18 V of Vsd at 0.9 V out, 1.08 V
XM7n outn ctl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ 0.18 V of Vsd at 0.9 V out, 1.08 V

* Miller compensation
XRzp o1p vrz zp vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ triode, 1.1 to 5.6 times 1/gm2 over corners and speeds
XRzn o1n vrz zn vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ triode, 1.1 to 5.6 times 1/gm2 over corners and speeds
XCcp zp outp cap_cmim w=21.5u l=21.5u $ 0.70 pF, beta GBW above 10.6 MHz at ss, 85 C, with the drawn wiring
XCcn zn outn cap_cmim w=21.5u l=21.5u $ 0.70 pF, beta GBW above 10.6 MHz at ss, 85 C, with the drawn wiring

.ends ota
