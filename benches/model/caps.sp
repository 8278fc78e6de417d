* extracted MDAC array alone, each plate net on its own 0 V source. Writes caps.txt.
Vsa_p sa_p 0 dc 0 ac 1
Vca1_p ca1_p 0 0
Vca2_p ca2_p 0 0
Vfa_p fa_p 0 0
Vsa_n sa_n 0 dc 0 ac 1
Vca1_n ca1_n 0 0
Vca2_n ca2_n 0 0
Vfa_n fa_n 0 0
Vsb_p sb_p 0 dc 0 ac 1
Vcb1_p cb1_p 0 0
Vcb2_p cb2_p 0 0
Vout_p outp 0 0
Vsb_n sb_n 0 dc 0 ac 1
Vcb1_n cb1_n 0 0
Vcb2_n cb2_n 0 0
Vout_n outn 0 0
Xcaps 0 sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n
+ sb_p cb1_p cb2_p outp sb_n cb1_n cb2_n outn mdac_caps

.control
* Each plate net returns the current of its capacitors to the driven summing plate,
* one summing plate at a time. Set B's Cf returns through the output sources.

* set A
alter @vsa_n[acmag]=0
alter @vsb_p[acmag]=0
alter @vsb_n[acmag]=0
ac lin 1 1meg 1meg
let scale = 1/(2*pi*1e6)
let cs_a_p = scale*imag(i(vca1_p) + i(vca2_p))
let cf_a_p = scale*imag(i(vfa_p))
echo "cs_a_p $&cs_a_p" > caps.txt
echo "cf_a_p $&cf_a_p" >> caps.txt
alter @vsa_p[acmag]=0
alter @vsa_n[acmag]=1
ac lin 1 1meg 1meg
let scale = 1/(2*pi*1e6)
let cs_a_n = scale*imag(i(vca1_n) + i(vca2_n))
let cf_a_n = scale*imag(i(vfa_n))
echo "cs_a_n $&cs_a_n" >> caps.txt
echo "cf_a_n $&cf_a_n" >> caps.txt

* set B
alter @vsa_n[acmag]=0
alter @vsb_p[acmag]=1
ac lin 1 1meg 1meg
let scale = 1/(2*pi*1e6)
let cs_b_p = scale*imag(i(vcb1_p) + i(vcb2_p))
let cf_b_p = scale*imag(i(vout_p))
echo "cs_b_p $&cs_b_p" >> caps.txt
echo "cf_b_p $&cf_b_p" >> caps.txt
alter @vsb_p[acmag]=0
alter @vsb_n[acmag]=1
ac lin 1 1meg 1meg
let scale = 1/(2*pi*1e6)
let cs_b_n = scale*imag(i(vcb1_n) + i(vcb2_n))
let cf_b_n = scale*imag(i(vout_n))
echo "cs_b_n $&cs_b_n" >> caps.txt
echo "cf_b_n $&cf_b_n" >> caps.txt
.endc
