* MDAC switch network, both sets and both sides
* Every device that passes the input or the residue is an NMOS whose gate comes from its
* own bootstrap cell (g_*), with a half-size dummy on the capacitor side gated by the
* complement of its phase. Summing plates switch at vrefn with plain NMOS, and each Cs half
* goes to vrefp through a PMOS or to vrefn through an NMOS for the DAC.
.subckt mdac_switches vdd vss vinp vinn outp outn sump sumn vrefp vrefn
+ sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n sb_p cb1_p cb2_p sb_n cb1_n cb2_n
+ g_in_p g_in_n g_ras_p g_ras_n g_raf_p g_raf_n g_rbs_p g_rbs_n
+ a_in a_in_b a_res_s a_res_s_b a_res_f a_res_f_b b_res_s b_res_s_b
+ a_sum a_sum_b a_ref a_ref_b b_sum b_sum_b b_ref b_ref_b
+ a_d1p a_d1p_b a_d1n a_d1n_b a_d2p a_d2p_b a_d2n a_d2n_b
+ b_d1p b_d1p_b b_d1n b_d1n_b b_d2p b_d2p_b b_d2n b_d2n_b

* input to set A, p side
* 0.6 um for Cf and 0.3 um for each Cs half, 2.6 and 5.6 kOhm at ss, -20 C, 0.9 V
* not narrower, because the dummy of a Cs half is already at the 0.15 um minimum
XMin_ca1_p ca1_p g_in_p vinp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin_ca2_p ca2_p g_in_p vinp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin_fa_p fa_p g_in_p vinp vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* half-size dummies, drain and source on the plate
XDin_ca1_p ca1_p a_in_b ca1_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDin_ca2_p ca2_p a_in_b ca2_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDin_fa_p fa_p a_in_b fa_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* residue to set A, p side
* same sizes as the input devices, about 0.5 ns on 200 fF
XMras_ca1_p ca1_p g_ras_p outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMras_ca2_p ca2_p g_ras_p outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMraf_fa_p fa_p g_raf_p outp vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDras_ca1_p ca1_p a_res_s_b ca1_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDras_ca2_p ca2_p a_res_s_b ca2_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDraf_fa_p fa_p a_res_f_b fa_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* residue to set B, p side, sized as for set A
XMrbs_cb1_p cb1_p g_rbs_p outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrbs_cb2_p cb2_p g_rbs_p outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDrbs_cb1_p cb1_p b_res_s_b cb1_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDrbs_cb2_p cb2_p b_res_s_b cb2_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* summing plates, p side
* 2 um, 1.6 kOhm at 0.3 V and ss, -20 C, a pole near 200 MHz on 440 fF
XMasum_p sa_p a_sum sump vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMaref_p sa_p a_ref vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbsum_p sb_p b_sum sump vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbref_p sb_p b_ref vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input to set A, n side
XMin_ca1_n ca1_n g_in_n vinn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin_ca2_n ca2_n g_in_n vinn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin_fa_n fa_n g_in_n vinn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDin_ca1_n ca1_n a_in_b ca1_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDin_ca2_n ca2_n a_in_b ca2_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDin_fa_n fa_n a_in_b fa_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* residue to set A, n side
XMras_ca1_n ca1_n g_ras_n outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMras_ca2_n ca2_n g_ras_n outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMraf_fa_n fa_n g_raf_n outn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDras_ca1_n ca1_n a_res_s_b ca1_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDras_ca2_n ca2_n a_res_s_b ca2_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDraf_fa_n fa_n a_res_f_b fa_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* residue to set B, n side, sized as for set A
XMrbs_cb1_n cb1_n g_rbs_n outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrbs_cb2_n cb2_n g_rbs_n outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDrbs_cb1_n cb1_n b_res_s_b cb1_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDrbs_cb2_n cb2_n b_res_s_b cb2_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* summing plates, n side
XMasum_n sa_n a_sum sumn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMaref_n sa_n a_ref vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbsum_n sb_n b_sum sumn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbref_n sb_n b_ref vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC, set A
* PMOS 2 um and NMOS 1 um, 2 and 3 kOhm at ss, -20 C, 0.3 ns on a 100 fF half
XMad1_hi_p ca1_p a_d1p_b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMad1_lo_p ca1_p a_d1n vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMad1_lo_n ca1_n a_d1p vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMad1_hi_n ca1_n a_d1n_b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMad2_hi_p ca2_p a_d2p_b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMad2_lo_p ca2_p a_d2n vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMad2_lo_n ca2_n a_d2p vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMad2_hi_n ca2_n a_d2n_b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC, set B
XMbd1_hi_p cb1_p b_d1p_b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbd1_lo_p cb1_p b_d1n vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbd1_lo_n cb1_n b_d1p vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbd1_hi_n cb1_n b_d1n_b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbd2_hi_p cb2_p b_d2p_b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbd2_lo_p cb2_p b_d2n vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbd2_lo_n cb2_n b_d2p vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbd2_hi_n cb2_n b_d2n_b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
* summing node strap from the switch row to the OTA inputs
Xw_sump sump vss cparasitic c=3f
Xw_sumn sumn vss cparasitic c=3f
* output bus along the six residue devices
Xw_outp outp vss cparasitic c=5f
Xw_outn outn vss cparasitic c=5f
.ends mdac_switches
