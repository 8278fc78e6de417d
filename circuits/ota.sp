* fully differential two-stage Miller OTA
.subckt ota vdd vss inp inn outp outn vbp vcp vcn vrz ctl vpref

* tail
XMtail tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ 4x the bias diode, 16 uA fast

* input pair, in its own well at the tail
XM1p d1p inp tail tail sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ weak inversion at 8 uA, 43 fF of input
XM1n d1n inn tail tail sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ weak inversion at 8 uA, 43 fF of input

* PMOS cascodes, same well
XM2p o1p vcp d1p tail sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ low Vdsat under the pair
XM2n o1n vcp d1n tail sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ low Vdsat under the pair

* NMOS cascodes
XM3p o1p vcn d3p vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ matched to the vcn replica
XM3n o1n vcn d3n vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ matched to the vcn replica

* NMOS loads
XM4p d3p vl vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ 4x the loop diode, long for rout
XM4n d3n vl vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ 4x the loop diode, long for rout

* first-stage common-mode loop
XMsp vpref o1p vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ one M6 finger, sets o1 at its Vgs
XMsn vpref o1n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ one M6 finger, sets o1 at its Vgs
XMd vpref vpref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ 1/4 of M7, replica gate level
XMm vl vpref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.4 of the diode
XMn vl vl vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 1/4 of the loads

* second stage
XM6p outp o1p vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.6u pd=23u $ gm2 for p2 near 100 MHz at 25 uA
XM6n outn o1n vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.6u pd=23u $ gm2 for p2 near 100 MHz at 25 uA
XM7p outp ctl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ 0.18 V of Vsd at 0.9 V out, 1.08 V
XM7n outn ctl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ 0.18 V of Vsd at 0.9 V out, 1.08 V

* Miller compensation
XRzp o1p vrz zp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ triode, about 1/gm2
XRzn o1n vrz zn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ triode, about 1/gm2
XCcp zp outp cap_cmim w=21.6u l=21.6u $ 0.7 pF, beta GBW above 10.6 MHz at ss, 85 C
XCcn zn outn cap_cmim w=21.6u l=21.6u $ 0.7 pF, beta GBW above 10.6 MHz at ss, 85 C

* wire loads
XWtail tail vss cparasitic c=5f
XWd1p d1p vss cparasitic c=3f
XWd1n d1n vss cparasitic c=3f
XWo1p o1p vss cparasitic c=5f
XWo1n o1n vss cparasitic c=5f
XWzp zp vss cparasitic c=3f
XWzn zn vss cparasitic c=3f
XWvpref vpref vss cparasitic c=3f
XWvl vl vss cparasitic c=3f
XWoutp outp vss cparasitic c=10f
XWoutn outn vss cparasitic c=10f
.ends ota
