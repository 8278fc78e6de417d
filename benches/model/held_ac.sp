* OTA gain, offset and summing-node capacitance in the held amplify phase. Writes ac.txt.
.control
save all
op
let out_difference = v(outp) - v(outn)
let out_common = (v(outp) + v(outn))/2
let temp_c = v(temp_probe)
echo "out_difference $&out_difference" > ac.txt
echo "out_common $&out_common" >> ac.txt
echo "temp_c $&temp_c" >> ac.txt

* DC gain well below the dominant pole
ac lin 1 10 10
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
echo "gain_re $&gain_re" >> ac.txt
echo "gain_im $&gain_im" >> ac.txt

* Capacitances at 100 kHz, far above the leakage corner of the summing node and
* far below the switch poles
ac lin 1 100k 100k
let v_sum = v(sump) - v(sumn)
let v_out = v(outp) - v(outn)
let v_ota = v(inn) - v(inp)
let i_ota = i(vdrv_n) - i(vdrv_p)
let v_sum_re = real(v_sum)
let v_sum_im = imag(v_sum)
let v_out_re = real(v_out)
let v_out_im = imag(v_out)
let v_ota_re = real(v_ota)
let v_ota_im = imag(v_ota)
let i_ota_re = real(i_ota)
let i_ota_im = imag(i_ota)
echo "v_sum_re $&v_sum_re" >> ac.txt
echo "v_sum_im $&v_sum_im" >> ac.txt
echo "v_out_re $&v_out_re" >> ac.txt
echo "v_out_im $&v_out_im" >> ac.txt
echo "v_ota_re $&v_ota_re" >> ac.txt
echo "v_ota_im $&v_ota_im" >> ac.txt
echo "i_ota_re $&i_ota_re" >> ac.txt
echo "i_ota_im $&i_ota_im" >> ac.txt
.endc
