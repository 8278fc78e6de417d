.subckt mdac_caps vss sa_p ca1_p ca2_p fa_p
X1 sa_p ca1_p cap_cmim l=8.11u w=8.11u
M1 sa_p ca1_p vss vss nmos w=1u l=1u
.ends mdac_caps
