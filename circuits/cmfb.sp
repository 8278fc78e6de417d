* switched-capacitor CMFB on the second-stage PMOS gates, with a start-up amplifier
.subckt cmfb vdd vss outp outn vcm ctl vpref ibias cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b

* sense capacitors, top plate on ctl
XCsp ctl outp cap_cmim w=8.2u l=8.2u $ 100 fF, sense ratio near 0.45 with the M7 gates
XCsn ctl outn cap_cmim w=8.2u l=8.2u $ 100 fF, sense ratio near 0.45 with the M7 gates

* refresh capacitors
XCrp rbp rap cap_cmim w=5.8u l=5.8u $ 50 fF, error falls by a third each refresh
XCrn rbn ran cap_cmim w=5.8u l=5.8u $ 50 fF, error falls by a third each refresh

* Refresh switches. NMOS cannot pass 0.6 V at 1.08 V and -20 C, so the vcm, vpref and ctl
* sides use PMOS alone, and only the output side, which swings down to 0.3 V, is a gate pair.
XMp1ap rap cm_p1_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few fF of charge, 100 kOhm is enough
XMp1an ran cm_p1_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few fF of charge, 100 kOhm is enough
XMp1bp rbp cm_p1_b vpref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few fF of charge, 100 kOhm is enough
XMp1bn rbn cm_p1_b vpref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few fF of charge, 100 kOhm is enough
XMp2ap rap cm_p2_b outp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few fF of charge, 100 kOhm is enough
XMp2an ran cm_p2_b outn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few fF of charge, 100 kOhm is enough
XMn2ap rap cm_p2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ low outputs only
XMn2an ran cm_p2 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ low outputs only
XMp2bp rbp cm_p2_b ctl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few fF of charge, 100 kOhm is enough
XMp2bn rbn cm_p2_b ctl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few fF of charge, 100 kOhm is enough

* precharge during init
XMiap rap cm_init_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the refresh switches
XMian ran cm_init_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the refresh switches
XMibp rbp cm_init_b vpref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the refresh switches
XMibn rbn cm_init_b vpref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the refresh switches

* Start-up amplifier. It holds the output common mode at vcm while cm_init is high, so the sense
* capacitors leave init with the charge of the settled loop. The refresh alone would need many slots.
XMa1 da outp dt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for matching at a low tail current
XMa2 da outn dt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for matching at a low tail current
XMa3 ctl vcm dt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for matching at a low tail current
XMa4 ctl vcm dt vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for matching at a low tail current
XMa5 da da vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
XMa6 ctl da vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
XMa7 da cm_init vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the mirror off after init
XMab ta ibias vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of a bias unit, low gm keeps the init loop stable at the slow speed
XMac tc ibias ta vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ its cascode
* The tail switch sits above the cascode. At the bottom it let the tail nodes drain ctl
* through Ma3 and Ma4 after the mirror was off, a step of some 15 mV in the common mode.
XMas dt cm_init tc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail switch

.ends cmfb
