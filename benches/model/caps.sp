* extracted MDAC array alone, each plate net on its own 0 V source. Writes caps.txt.
Vsa_p sa_p 0 dc 0 ac 1
Vca1_p ca1_p 0 0
Vca2_p ca2_p 0 0
Vfa_p fa_p 0 0
Vsa_n sa_n 0 dc 0 ac 1
Vca1_n ca1_n 0 0
Vca2_n ca2_n 0 0
Vfa_n fa_n 0 0
Vsb_p sb_p 0 0
Vcb1_p cb1_p 0 0
Vcb2_p cb2_p 0 0
Vout_p outp 0 0
Vsb_n sb_n 0 0
Vcb1_n cb1_n 0 0
Vcb2_n cb2_n 0 0
Vout_n outn 0 0
Xcaps 0 sa_p ca1_p ca2_p fa_p sa_n ca1_n ca2_n fa_n
+ sb_p cb1_p cb2_p outp sb_n cb1_n cb2_n outn mdac_caps

.control
* Each plate net returns the current of its capacitors to the driven summing plate,
* one side at a time.
alter @vsa_n[acmag]=0
ac lin 1 1meg 1meg
let scale = 1/(2*pi*1e6)
let cs_p = scale*imag(i(vca1_p) + i(vca2_p))
let cf_p = scale*imag(i(vfa_p))
echo "cs_p $&cs_p" > caps.txt
echo "cf_p $&cf_p" >> caps.txt
alter @vsa_p[acmag]=0
alter @vsa_n[acmag]=1
ac lin 1 1meg 1meg
let scale = 1/(2*pi*1e6)
let cs_n = scale*imag(i(vca1_n) + i(vca2_n))
let cf_n = scale*imag(i(vfa_n))
echo "cs_n $&cs_n" >> caps.txt
echo "cf_n $&cf_n" >> caps.txt
.endc
