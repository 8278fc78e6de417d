* bootstrapped gate driver for NMOS pass devices that share the source vs
* While on is low the boost capacitor charges to vdd between top and bottom, and vg is
* held at vss through a cascode. When on rises, bottom is tied to vs and top to vg, so
* vg sits one capacitor voltage above vs and the pass devices see a Vgs near vdd at any
* input. Every gate oxide and every steady drain-source voltage stays within vdd + 0.1 V.
.subckt bootstrap vdd vss on on_b vs vg

* boost capacitor, top plate on the boosted side
* 300 fF against about 12 fF on vg, so Vgs is 96% of vdd after charge sharing
XCboost top bottom cap_cmim w=14.1u l=14.1u

* precharge while off
* bottom to vss, 1 um so it wins over the input device at turn-off
XMbottom bottom on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* top to vdd, gated by vg so it closes by itself once vg is boosted
* well on top, which is the highest node in both phases
* long channel to cut its leakage out of top at Vgs = 0, still charges 300 fF in a few ns
XMcharge top vg vdd top sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boost while on
* The boost is slowed on purpose. A pass device that closes onto a Cs plate left
* at a DAC level must pull the plate to vs before its gate reaches vs + VDD, or its
* gate oxide sees up to 1.7 V at ff, 1.32 V. As drawn, gate to plate stays near the
* settled Vgs and the plate settles to 1.5 mV in 5 to 7 ns.
* bottom to vs, long so bottom follows vs in a few ns, wide enough to hold bottom
* on vs while the link shares the top plate's charge with vg
XMinput vs vg bottom vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* top to vg, narrow so vg rises over about 1 ns
XMlink vg link_gate top top sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gate of the link device
* Pulled to bottom rather than vss, so its gate oxide carries vdd and never vs + vdd.
* The device gated by on starts the loop at turn-on while bottom is still at vss, and
* the device gated by vg holds link_gate on bottom once bottom climbs above vdd - Vt.
* 0.3 um each, link_gate carries only a few fF
XMkick link_gate on bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfollow link_gate vg bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* minimum, only has to lift the small link_gate node to vdd within the off phase
XMrelease link_gate on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* vg discharge
* The cascode keeps the pull-down out of the boosted voltage. Its source is driven to
* vdd while on is high, so in steady state the cascode carries only vs across it.
* Only during the turn-off edge does its drain-source voltage exceed vdd.
* 0.5 um, vg falls within about 1 ns, together with bottom
XMcascode vg vdd discharge vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdischarge discharge on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum, holds discharge at vdd during the on phase
XMhold discharge on_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
Xw_vg vg vss cparasitic c=3f
Xw_top top vss cparasitic c=2f
Xw_bottom bottom vss cparasitic c=4f
Xw_link_gate link_gate vss cparasitic c=1f
.ends bootstrap
