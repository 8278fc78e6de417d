* bias mirror with the slow-speed divider
.subckt bias vdd vss ibias bias_slow bias_slow_b vbp vcp vcn vrz

* input, ten 1 uA units of a self-cascoded mirror
XMib ni ibias si vss sg13_lv_nmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ ten units, long for matching
XMic ibias ibias ni vss sg13_lv_nmos w=40u l=0.25u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 32x the density, keeps ni near 0.1 V
XMis si vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ matches the finger switches

* vbp diode, one fixed unit and three switched ones
XMpb vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1/4 of the OTA tail
XMb0 n0 ibias s0 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMc0 vbp ibias n0 vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit cascode
XMs0 s0 vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit switch, always on
XMb1 n1 ibias s1 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMc1 vbp ibias n1 vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit cascode
XMs1 s1 bias_slow_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit switch
XMb2 n2 ibias s2 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMc2 vbp ibias n2 vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit cascode
XMs2 s2 bias_slow_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit switch
XMb3 n3 ibias s3 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMc3 vbp ibias n3 vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit cascode
XMs3 s3 bias_slow_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit switch

* vcn replica
XMpn vcn vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the vbp diode, 2 uA fast
XMcn vcn vcn vss vss sg13_lv_nmos w=0.35u l=1u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u $ 12x the cascode density, 0.17 V across the loads

* vrz, o1 replica with the nulling drive on top
XMpz vrz vbp vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3/4 of the vbp diode, 3 uA fast, near the sense current
XMzb vrz vrz nz vss sg13_lv_nmos w=1.3u l=1u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ sets the triode drive of Rz, same length as Rz
XMza nz nz vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ one M6 finger, replica of o1

* vcp, fixed 1 uA in rppd
XMb4 n4 ibias s4 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMc4 pc ibias n4 vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit cascode
XMs4 s4 vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit switch, always on
XMpc pc pc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode
XMpc2 vcp pc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1
XRcp vcp vss vss rppd w=0.5u l=235u $ 122 kOhm, 0.13 V at 1 uA, balances the PMOS pair and cascode

* wire loads on every bias net
XWvbp vbp vss cparasitic c=10f
XWvcp vcp vss cparasitic c=10f
XWvcn vcn vss cparasitic c=10f
XWvrz vrz vss cparasitic c=10f
XWibias ibias vss cparasitic c=10f
.ends bias
