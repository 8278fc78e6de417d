* MDAC capacitor array, sets A and B, both sides
* Every capacitor is built from one 100 fF unit (8.11 um square, 99.96 fF at typical) so
* Cs and Cf ratio exactly and can share one common-centroid array. Summing plates are the
* MIM top plate (PLUS), signal plates the bottom plate (MINUS), which carries the substrate load.
.subckt mdac_caps vss sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n
+ sb_p cb1_p cb2_p outp sb_n cb1_n cb2_n outn

* set A, p side
XCs1a_p sa_p ca1_p cap_cmim w=8.11u l=8.11u
XCs2a_p sa_p ca2_p cap_cmim w=8.11u l=8.11u
XCfa1_p sa_p fa_p cap_cmim w=8.11u l=8.11u
XCfa2_p sa_p fa_p cap_cmim w=8.11u l=8.11u

* set A, n side
XCs1a_n sa_n ca1_n cap_cmim w=8.11u l=8.11u
XCs2a_n sa_n ca2_n cap_cmim w=8.11u l=8.11u
XCfa1_n sa_n fa_n cap_cmim w=8.11u l=8.11u
XCfa2_n sa_n fa_n cap_cmim w=8.11u l=8.11u

* set B, p side, Cf signal plate on the output
XCs1b_p sb_p cb1_p cap_cmim w=8.11u l=8.11u
XCs2b_p sb_p cb2_p cap_cmim w=8.11u l=8.11u
XCfb1_p sb_p outp cap_cmim w=8.11u l=8.11u
XCfb2_p sb_p outp cap_cmim w=8.11u l=8.11u

* set B, n side
XCs1b_n sb_n cb1_n cap_cmim w=8.11u l=8.11u
XCs2b_n sb_n cb2_n cap_cmim w=8.11u l=8.11u
XCfb1_n sb_n outn cap_cmim w=8.11u l=8.11u
XCfb2_n sb_n outn cap_cmim w=8.11u l=8.11u

.ends mdac_caps
