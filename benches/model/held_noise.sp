* Differential noise on v(held) from noise_low to 10 GHz. Writes noise.txt.

* KLU breaks .noise, so the solver is named rather than left to the default
.option sparse
.control
op
let temp_c = v(temp_probe)
echo "temp_c $&temp_c" > noise.txt
noise v(held) vinj_p dec 20 $&noise_low 10g
setplot noise2
let total = onoise_total
echo "noise_vrms $&total" >> noise.txt
.endc
