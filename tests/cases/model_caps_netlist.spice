* two sets of one side, extracted style
.subckt mdac_caps vss sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n sb_p cb1_p cb2_p outp sb_n cb1_n cb2_n outn
X0 vss vss cap_cmim l=8.11u w=8.11u
X1 sa_p ca1_p cap_cmim l=8.11u w=8.11u
X2 sa_p ca2_p cap_cmim l=8.11u w=8.11u
X3 sa_p fa_p cap_cmim l=8.11u w=8.11u
X4 sa_p fa_p cap_cmim l=8.11u w=8.11u
X5 sb_p cb1_p cap_cmim l=8.11u w=8.11u
X6 sb_p cb2_p cap_cmim l=8.11u w=8.11u
X7 sb_p outp cap_cmim l=8.11u
+ w=8.11u
X8 outp sb_p cap_cmim l=8.11u w=8.11u
Cw0 ca1_p sa_p 0.5f
Cw1 sa_p ca2_p 5e-16
Cw2 fa_p sa_p 2.0f
Cw3 sa_p outp 0.25f
Cw4 ca1_p vss 3f
Cw5 outp sb_p 0.75f
Rfloat0 untied_substrate 0 1e15
.ends mdac_caps
