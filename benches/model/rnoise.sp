* one ladder segment of rppd on a current source. Writes rnoise.txt.

* KLU breaks .noise
.option sparse
Itest 0 a dc 10u ac 1
XR a 0 0 rppd w=2u l=77u

* temperature the run is at
Btemp temp_probe 0 v=temper

.control
op
let resistance = v(a)/10u
let temp_c = v(temp_probe)
echo "resistance $&resistance" > rnoise.txt
echo "temp_c $&temp_c" >> rnoise.txt
noise v(a) itest lin 1 1meg 1meg
setplot noise1
let density = onoise_spectrum
echo "density $&density" >> rnoise.txt
.endc
